* pair, extracted by Magic
.subckt pair VDDA VSS NA NB
XQA NA VSS npn13g2 nx=1
.ends pair
