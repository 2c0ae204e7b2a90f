Design failures
===============

Each entry is a failure met while the design was built, with its cause and the
fix that the design now carries.

Slow transient through the logic bridges
----------------------------------------

The first conversion deck, with only the logic, its bridges and the kit's
buffers, took 59 CPU-seconds for 750 us. The 50 ns print step capped every
time step, and each digital event added a breakpoint. The step cap is now
500 ns and the analog edges set the step, which took the same deck to 46
CPU-seconds. The device evaluations of the sg13_lv buffers dominate what is
left.
