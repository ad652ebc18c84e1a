* A domino_or4_fdl_1 whose Z and DYN follow sources set by the parameters z_share and droop_share.
* Z peaks at z_share of VDD halfway through the hold. DYN dips to half of VDD just before the
* settling time of the hold bench is over, which dyn_droop_pct must leave out, and later droops by
* droop_share of VDD.
.subckt domino_or4_fdl_1 Z A B C D CLK VDD VSS
VZ Z VSS PWL(0 0 {tedge+40u} 0 {tedge+50u} {vdd*z_share} {tedge+60u} 0)
VDYN dyn VSS PWL(0 {vdd} {tedge+tsettle-4n} {vdd} {tedge+tsettle-2n} {vdd/2} {tedge+tsettle-0.5n} {vdd}
+ {tedge+20u} {vdd} {tedge+30u} {vdd*(1-droop_share)} {tedge+40u} {vdd})
.ends domino_or4_fdl_1
