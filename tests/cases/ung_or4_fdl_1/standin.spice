* A behavioural domino_or4_fdl_1 for the noise search. Each input above 0 V drives Z to twice the amount by
* which it stands above its own offset, and Z is the highest of these, clipped at 0. A state's crossing is
* then twice the least offset of the inputs that it pulses. From 3.5 ns on, Z also rises at the rate drift
* (V/s). The test sets every parameter.
.subckt domino_or4_fdl_1 Z A B C D CLK VDD VSS
BZ Z VSS V = max(max(max(2*(V(A)-offset_a)*u(V(A)), 2*(V(B)-offset_b)*u(V(B))),
+ max(2*(V(C)-offset_c)*u(V(C)), 2*(V(D)-offset_d)*u(V(D)))), 0) + drift*uramp(time-3.5n)
RDYN DYN VDD 1k
RFOOT N_FOOT VSS 1k
.ends domino_or4_fdl_1
