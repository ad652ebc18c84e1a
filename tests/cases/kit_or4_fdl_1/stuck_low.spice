* A domino_or4_fdl_1 whose Z never leaves VSS, so the kit bench's Z measures fail.
.subckt domino_or4_fdl_1 Z A B C D CLK VDD VSS
RZ Z VSS 1k
RDYN dyn VDD 1k
.ends domino_or4_fdl_1
