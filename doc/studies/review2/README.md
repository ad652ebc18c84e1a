# Second review: four cases in schematic

The second review of the plan raised four cases against the hold, setup and UNG benches. This folder holds the
schematic decks we ran to see whether each case holds. None of the cells involved had a CDL yet, so every deck
uses plain stand-ins from review2.inc, sized from the plan's Cells section and the calibration FDL OR4. There is
no layout and no parasitic extraction behind any figure here, and a verdict applies to the stand-in sizing only.

## Stand-ins

Every stand-in keeps the calibration frame. The precharge PMOS is 0.6u, the footer 1.0u and the output inverter
1.2u/0.5u, all at l=0.13u in sg13_lv_nmos and sg13_lv_pmos. An OR input device is 0.6u, and each device of a
series stack is twice that, as a designer would size a stack first.

| subcircuit | cell it stands for | evaluation network | keeper |
|---|---|---|---|
| and4_fdl | domino_and4_fdl_1 | four 1.2u in series, A next to DYN, D next to N_FOOT | 0.3u, gate Z |
| ao22_fdl | domino_ao22_fdl_1 | two pairs of 1.2u, A1 and B1 next to DYN | 0.3u, gate Z |
| or8_fdl | domino_or8_fdl_1 | eight 0.6u in parallel | 0.3u, gate Z |
| or8_ckl | domino_or8_ckl_1 | eight 0.6u in parallel | K1 0.15u with gate Z, K2 0.45u with gate KG |
| or8_hsd | domino_or8_hsd_1 | eight 0.6u in parallel | MP2 0.6u with gate KG |

The series width can be overridden through the parameter ws, which the charge-sharing decks use.

In the CKL and HSDL stand-ins, CLK_D is CLK through two small inverters (PMOS 0.6u, NMOS 0.3u) and KG is a NAND
of CLK_D and DYN (PMOS 0.3u, NMOS 0.6u). K2 and MP2 are therefore off through precharge and the first two
inverter delays of evaluate, and come on only if DYN is still high. The reference's figures are not in our copy,
so this is our reading of "Domino logic designs for high-performance and leakage-tolerant applications",
sections 2.1 and 2.2. We delay CLK rather than DYN because a NAND of CLK and a delayed DYN would turn K2 on at
the CLK edge, which is not the behaviour section 2.2 describes.

## Decks

Run a deck from this folder with a copy of the kit's `.spiceinit` beside it, which stays out of the
repository:

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b share_tt.sp

Every deck runs ngspice with one thread, fixed inputs and no random draws, and prints its figures on lines that
begin with RESULT. A deck whose search does not bracket a crossing, or ends at an edge of its bracket, prints an
ERROR line and exits with status 1. The CPU times are from one run of each deck on this machine, and the whole
set took a little over two minutes.

| deck | case | corner | what it runs | CPU |
|---|---|---|---|---|
| share_tt.sp | 1 | mos_tt, 1.2 V, 25 C | two-cycle charge-sharing sequence on the AND4 and AO22 at ws 1.2u and 2.4u | 5 s |
| share_ss.sp | 1 | mos_ss, 1.08 V, 125 C | the same | 5 s |
| setup_ss.sp | 2 | mos_ss, 1.08 V, 125 C | input-fall setup of the FDL OR8, one input and all eight, each bisected 10 steps in −200 to +400 ps | 13 s |
| ung_stack_tt.sp | 3 | mos_tt, 1.2 V, 25 C | UNG of the AND4 and AO22 with all inputs pulsed and with one input per stack pulsed | 23 s |
| ung_stack_ss.sp | 3 | mos_ss, 1.08 V, 125 C | the same | 20 s |
| ung_early_tt.sp | 4 | mos_tt, 1.2 V, 25 C | UNG of the CKL, HSDL and FDL OR8 with the bench's pulse and with the pulse present at the CLK edge | 31 s |
| ung_early_ss.sp | 4 | mos_ss, 1.08 V, 125 C | the same | 31 s |

The UNG decks follow the calibration ung.sp. The cycle is 4 ns with evaluate from 2 to 4 ns, the pulse is
0.8 ns wide, Z has 5 fF, and the amplitude is bisected 14 times in 0 to VDD until the peak of Z equals it. Each
state has its own instance and its own search, and all searches share each transient. The decks do not check
whether Z is still rising when CLK falls.

## Results

### Case 1: charge sharing in the stacked cells

In the first cycle the device next to DYN is off and the rest of each stack is on (A = 0 and B = C = D = 1 for the
AND4, A1 = B1 = 0 and A2 = B2 = 1 for the AO22), so the inner nodes discharge. The inputs fall in precharge, and
in the second cycle the upper devices rise 0.1 ns after CLK while the bottom one stays off. The second evaluate
lasts 10 ns. Z is read from the CLK edge. The control instance sees the same second cycle after a first cycle
with all inputs low, so its inner nodes start charged.

| cell | ws | corner | lowest DYN | lowest DYN, control | peak Z, % of VDD | deck |
|---|---|---|---|---|---|---|
| AND4 | 1.2u | typical | 1.108 V | 1.196 V | 0.25 | share_tt.sp |
| AO22 | 1.2u | typical | 1.098 V | 1.174 V | 0.39 | share_tt.sp |
| AND4 | 2.4u | typical | 1.027 V | 1.194 V | 0.43 | share_tt.sp |
| AO22 | 2.4u | typical | 1.042 V | 1.171 V | 0.61 | share_tt.sp |
| AND4 | 1.2u | slow | 0.970 V | 1.075 V | 0.31 | share_ss.sp |
| AO22 | 1.2u | slow | 0.968 V | 1.059 V | 0.49 | share_ss.sp |
| AND4 | 2.4u | slow | 0.872 V | 1.072 V | 0.55 | share_ss.sp |
| AO22 | 2.4u | slow | 0.910 V | 1.056 V | 0.76 | share_ss.sp |

Verdict: does not hold. The empty inner nodes pull DYN 0.08 to 0.11 V lower than in the control, and 0.13 to
0.20 V lower at the doubled stack width, which is far from the output inverter's threshold. Z peaks no higher
than in the controls, so the Z figure is the coupling of the CLK edge and not the sharing.

### Case 2: eight inputs falling together at the setup edge

Setup is the time from the input's 50 % fall to CLK's 50 % rise, so a negative value lets the input still be
high after the edge. Both inputs ramp in 50 ps and Z has 5 fF. The search resolution is 0.6 ps.

| condition | result | deck |
|---|---|---|
| setup, one input falling, seven low | −140.2 ps | setup_ss.sp |
| setup, all eight falling together | −64.6 ps | setup_ss.sp |
| difference | 75.6 ps | setup_ss.sp |
| all eight falling at the one-input setup: peak Z | 100 % of VDD | setup_ss.sp |
| the same: lowest DYN | −0.236 V | setup_ss.sp |
| the same: Z at the end of evaluate | 1.080 V | setup_ss.sp |

Verdict: holds. All eight falling at the one-input setup evaluate the cell fully and Z stays high, so the
one-input value is not a safe setup for the eight-wide fall of the tag compare.

### Case 3: UNG with the rest of the stack held on

The bench state pulses every input. The other states hold the rest of each stack at VDD for the whole run and
pulse one position. For the AO22 the pulsed pair is A1 and B1 (top) or A2 and B2 (bottom).

| cell | pulsed inputs | ung_v typical | ung_v slow |
|---|---|---|---|
| AND4 | all four (the bench) | 0.958 V | 0.892 V |
| AND4 | A | 0.829 V | 0.771 V |
| AND4 | B | 0.810 V | 0.761 V |
| AND4 | C | 0.781 V | 0.736 V |
| AND4 | D | 0.751 V | 0.712 V |
| AO22 | all four (the bench) | 0.730 V | 0.684 V |
| AO22 | A1 and B1 | 0.658 V | 0.613 V |
| AO22 | A2 and B2 | 0.655 V | 0.617 V |

The typical column is from ung_stack_tt.sp and the slow column from ung_stack_ss.sp.

Verdict: holds. The bench state overstates the AND4's UNG by 0.18 to 0.21 V, with D next to the footer as the
worst position, and the AO22's by about 0.07 V. Every state of these stand-ins still clears the 0.45 V limit.

### Case 4: noise present as CLK rises

The late pulse is the bench's, starting 0.4 ns after CLK when the full keeper has long been on. The early pulse
has the same shape and reaches its full amplitude before CLK starts to rise. The FDL OR8, whose keeper is on
throughout, is the control.

| cell | pulse | ung_v typical | ung_v slow |
|---|---|---|---|
| CKL OR8 | late (the bench) | 0.727 V | 0.677 V |
| CKL OR8 | early | 0.649 V | 0.589 V |
| HSDL OR8 | late (the bench) | 0.710 V | 0.670 V |
| HSDL OR8 | early | 0.593 V | 0.544 V |
| FDL OR8 | late (the bench) | 0.593 V | 0.558 V |
| FDL OR8 | early | 0.595 V | 0.561 V |

The typical column is from ung_early_tt.sp and the slow column from ung_early_ss.sp.

Verdict: holds. The early pulse lowers the CKL's UNG by 0.08 to 0.09 V and the HSDL's by 0.12 to 0.13 V while
the FDL control does not move, so the loss comes from the keeper timing, and with noise at the edge the HSDL
stand-in is no more robust than the FDL one. Both stand-ins still clear 0.45 V.
