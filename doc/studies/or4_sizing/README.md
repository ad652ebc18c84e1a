# OR4 sizing study

The cell domino_or4_fdl_1 is narrower than the calibration FDL OR4, because our rows hold fingers of at most
0.515 um. The precharge and the four evaluation devices go from 0.6 um to 0.5 um, and the footer and the
inverter PMOS (now 1.0 um) are drawn as two fingers of 0.5 um, while the keeper stays at 0.3 um and KR rises
from 0.50 to 0.60. The header of cells/domino_or4_fdl_1/domino_or4_fdl_1.cdl gives the reasons.

We ran the calibration benches on both sizings so that the sizing note can quote measured numbers. These are
schematic runs on the kit's models without layout parasitics. The cell's own benches on the extracted netlist
replace them once the layout exists.

## Decks

or4_sizing.inc holds `or4_sized`, with the devices of the CDL, and `or4_calibration`, a copy of `fdl_or4` in
the calibration fdl.inc. Every deck instantiates both, each with its own load, so each run compares the two
sizings under the same stimulus. The UNG decks give each instance its own noise source, so the two searches
run side by side. The stimulus, loads and measurements follow the calibration decks.

| deck | corner | what it measures |
|---|---|---|
| delay_tt.sp, delay_ss.sp | typical, slow | CLK to Z rise and fall at 10 fF, as delay.sp |
| ung_tt.sp, ung_ss.sp | typical, slow | unity noise gain, bisected in 14 steps as ung.sp |
| hold_ss.sp | slow | CLK high for 100 us with all inputs low and the keeper in place |

The typical corner is mos_tt at 1.2 V and 25 C, and the slow corner is mos_ss at 1.08 V and 125 C. Each deck
sets one OpenMP thread, since ngspice otherwise starts two for the OSDI models. Run them from a scratch folder
that holds the kit's `.spiceinit`.

    study=$PWD/doc/studies/or4_sizing
    cd $(mktemp -d)
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    for deck in delay_tt delay_ss ung_tt ung_ss hold_ss; do
        PDK=ihp-sg13g2 ngspice -b $study/$deck.sp > $deck.log
    done

The hold deck takes about 16 s and each UNG deck about 6 s on one core. Near its limit Z can climb slowly to a
full swing once the keeper lets go, so the UNG decks rerun at the low end of each bracket and print the slope
of Z just before CLK falls. It was negative for both sizings at both corners, so the 4 ns window hides no
failure.

## Results

All figures come from one run of each deck with ngspice 45.

| figure and corner | calibration sizing | cell sizing |
|---|---|---|
| CLK to Z rise, typical (delay_tt.sp) | 121.4 ps | 132.5 ps |
| CLK to Z fall, typical (delay_tt.sp) | 142.5 ps | 140.5 ps |
| CLK to Z rise, slow (delay_ss.sp) | 192.6 ps | 213.9 ps |
| CLK to Z fall, slow (delay_ss.sp) | 222.2 ps | 219.0 ps |
| unity noise gain, typical (ung_tt.sp) | 0.654 V | 0.680 V |
| unity noise gain, slow (ung_ss.sp) | 0.613 V | 0.640 V |
| highest Z as a share of VDD, slow (hold_ss.sp) | 0.19 % | 0.16 % |
| lowest DYN below VDD from 10 ns after the CLK edge, slow (hold_ss.sp) | 0.0022 % | 0.0019 % |

The narrower evaluation devices and inverter PMOS slow the evaluate edge by 9 % at the typical corner and by
11 % at the slow one. The precharge edge gets slightly faster, which we put down to the smaller capacitance
on DYN and Z. The higher KR buys 26 to 27 mV of noise gain, and both sizings stay well clear of the 0.45 V
limit in signoff/domino.limits.toml. Hold is far inside its limits for both. The Z peaks fall on the CLK
edge itself, and from 12 ns on Z stays below 3 uV (z_settled in the hold_ss.sp output), so leakage plays no
part in them.

The calibration column matches the calibration README to within half a picosecond, and its typical UNG is
1.5 mV above the README's 0.652 V. The calibration decks have no `.temp` line, so they ran at ngspice's default
of 27 C. A scratch rerun of the calibration ung.sp printed 0.652 V at 27 C, which accounts for the difference.
