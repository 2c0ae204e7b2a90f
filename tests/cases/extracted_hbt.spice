* pair, extracted by Magic
.subckt pair VDDA VSS NA NB
X0 NA GA VDDA VDDA sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
XQA NA NA VSS VSS npn13g2 nx=1
X1 NB NB VSS VSS
+ npn13G2 nx=1 selft=1
X2 NA VSS cap_cmim l=11.4u w=11.4u
Cw0 NA NB 1.2e-15
.ends pair
