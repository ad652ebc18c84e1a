* domino_or4_fdl_1: footed domino OR4 with a PMOS keeper, Z = CLK & (A | B | C | D)
*
* KR = Wkeeper / Weval = 0.30u / 0.50u = 0.60
*
* Sizing starts from the schematic calibration FDL OR4: precharge 0.6u, keeper 0.3u, evaluation
* 0.6u, footer 1.0u, inverter 1.2u and 0.5u, all at 0.13u. Our row template holds fingers of at
* most 0.515u, because the tap pSD must stay 0.30u from an NMOS gate, the PMOS pSD must enclose a
* PMOS gate by 0.30u, and the channel between the rows keeps four Metal1 tracks. We therefore use
* 0.5u for the evaluation devices and the precharge, and draw the footer and the inverter PMOS as
* two fingers of 0.5u each. The keeper stays at 0.3u, the narrowest finger that takes a contact,
* so KR rises from 0.50 to 0.60. In schematic runs of both sizings (doc/studies/or4_sizing) this
* slows the evaluate edge by about a tenth and raises the unity noise gain.
*
.SUBCKT domino_or4_fdl_1 Z A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MND DYN D N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
