# Benches of domino_or4_fdl_1

signoff runs each bench in this folder at both locked corners (signoff/domino.toml). It hands every deck
the Magic netlists that `signoff extract` writes to build/extracted/, for our cell and for the kit cells
beside it.

## Kit bench

kit.sp puts domino_or4_fdl_1 beside its nearest kit gate, sg13g2_or4_1, and measures both under the same
stimulus. CLK and A of the domino cell and A of the kit gate are each driven by an sg13g2_buf_1, which an
ideal source feeds with 50 ps edges from 0 to 100 % of VDD. Both cells therefore see the edge of the same
kit buffer. B, C and D are held low in both cells and each output carries 10 fF. Every cell and every
buffer has its own VDD source, so a supply current belongs to one of them. signoff runs the deck as the
bench kit_or4_fdl_1, and benches/kit_ratios.py then reads the log and prints the ratios.

We count the buffers' supplies because an ideal source takes back the charge that it puts on a pin. A deck
driven straight from sources leaves out the clock energy, which a domino cell spends every cycle whether Z
fires or not.

### Stimulus

The domino cell runs four cycles of 4 ns, with CLK rising at 2, 6, 10 and 14 ns and falling 2 ns after
each rise.

| cycle | domino cell | kit gate |
|---|---|---|
| 1 | CLK alone | idle |
| 2 | CLK alone, measured as the clock-only cycle | idle, measured as the idle cycle |
| 3 | A rises at 11 ns inside evaluate and falls at 12.5 ns in the precharge after it | idle |
| 4 | A rises at 13 ns, before CLK, and falls at 16.5 ns, measured as the fire cycle | A rises at 14 ns and falls at 16 ns, measured as the toggle |

Each measured cycle follows one that leaves N_FOOT where the measured cycle leaves it, so each window ends in
the state it starts in. With A high when CLK falls, the precharge charges N_FOOT through A's device to 0.63 V,
while a cycle of clock alone leaves it at -0.14 V, pulled below ground through the footer's gate as CLK falls
(typical corner, in a copy of the deck that also probes N_FOOT). An unloaded twin of the CLK buffer, fed by
the same source and on its own supply, gives the buffer's own share of the clock energy. At the typical corner
the pins see 10 to 90 % edges of 45 ps (CLK rising), 31 ps (CLK falling) and 23 to 30 ps (either A), in the
waveforms of the hand deck below.

Five more instances, never switched and tied straight to the rails, hold the leakage states. They are the
domino cell in precharge with every input low, in evaluate with every input low, and in evaluate with A high
(Z high), and the kit gate with A low and with A high. The deck holds DYN of the evaluate instance with inputs
low at VDD in the operating point (.ic), because the keeper alone holds it there and the operating point has
a second solution with DYN low. A nodeset, which is only a starting guess, let an 11-site layout of this cell
settle low.

### Definitions

Delays run from 50 % of the edge at the input pin to 50 % of the output edge. Each energy window starts
1.1 ns before a CLK rise, with CLK and A low, and lasts one cycle. The clock-only and idle windows run from
4.9 ns to 8.9 ns, and the fire and toggle windows from 12.9 ns to 16.9 ns. A cell's energy is the energy
delivered in the window by its own VDD source and by the supplies of the buffers that drive it. Leakage is
the current from each static instance's own VDD source.

| figure | definition |
|---|---|
| clk_z_rise | CLK rise to Z rise in the fire cycle (evaluate edge) |
| clk_z_fall | CLK fall to Z fall in the fire cycle (precharge edge) |
| a_z_rise | A rise to Z rise with CLK already high, in cycle 3 |
| kit_rise, kit_fall | sg13g2_or4_1, A to X rise and fall |
| domino_fire_energy | domino cell, CLK buffer and A buffer over the fire cycle |
| domino_clock_energy | the same supplies over the clock-only cycle |
| kit_toggle_energy | kit gate and its A buffer over the toggle |
| kit_idle_energy | the same supplies over the idle cycle |
| clk_pin_energy | CLK buffer less its unloaded twin over the clock-only cycle, the energy that the CLK pin takes |
| twin_buffer_energy | the unloaded twin over the clock-only cycle |
| leak_precharge, leak_evaluate_low, leak_evaluate_high | the three domino leakage states |
| leak_kit_low, leak_kit_high | the kit gate with A low and with A high |
| delay_ratio | clk_z_rise over max(kit_rise, kit_fall), the figure of the locked row kit_or4_fdl_1 |
| rise_ratio | clk_z_rise over kit_rise |
| energy_ratio | domino_fire_energy over kit_toggle_energy |
| leakage_ratio | mean of the three domino leakage states over the mean of the kit gate's two states |
| leakage_ratio_precharge | leak_precharge over leak_kit_low |
| leakage_ratio_evaluate_low | leak_evaluate_low over leak_kit_low |
| leakage_ratio_evaluate_high | leak_evaluate_high over leak_kit_high |
| leakage_ratio_worst | the greatest of the three state ratios |

The deck also prints each leakage state's output as a share of VDD (level_precharge and so on) and the peak
of Z over the clock-only cycle (level_clock_only). The post script refuses a leakage state whose output is
more than 10 % of VDD from the rail it should sit on, and a clock-only cycle in which Z rises above 10 % of
VDD. It also fails on a measure that is missing, printed twice, not a number or not positive, and then
prints no ratio, so the row is not measured. A failed ngspice measure prints no value, or the word "failed",
and so ends the same way.

### Results

From `signoff sim signoff/domino.toml kit_or4_fdl_1` on the cell as committed (0.93 um evaluation devices,
10 sites), with the raw figures in build/signoff/domino.sim.kit_or4_fdl_1/spec/kit_or4_fdl_1/CORNER/run.log
and the ratios in post.log beside it. The deck run under the header that tests/test_kit_bench.py writes
gave the same figures at both corners.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| clk_z_rise | 93.2 ps | 151.9 ps |
| clk_z_fall | 197.0 ps | 317.9 ps |
| a_z_rise | 81.7 ps | 133.3 ps |
| kit_rise | 97.8 ps | 159.2 ps |
| kit_fall | 211.0 ps | 338.2 ps |
| domino_fire_energy | 72.6 fJ | 58.8 fJ |
| domino_clock_energy | 16.5 fJ | 13.4 fJ |
| kit_toggle_energy | 47.9 fJ | 38.8 fJ |
| kit_idle_energy | 1.20 aJ | 5.57 aJ |
| clk_pin_energy | 5.44 fJ | 4.25 fJ |
| twin_buffer_energy | 11.0 fJ | 9.05 fJ |
| domino leakage, precharge / evaluate low / evaluate high | 111 / 179 / 71 pA | 821 / 1368 / 364 pA |
| kit leakage, A low / A high | 163 / 65 pA | 769 / 935 pA |
| delay_ratio | 0.442 | 0.449 |
| rise_ratio | 0.953 | 0.954 |
| energy_ratio | 1.51 | 1.52 |
| leakage_ratio | 1.06 | 0.999 |
| leakage_ratio_precharge | 0.684 | 1.07 |
| leakage_ratio_evaluate_low | 1.099 | 1.78 |
| leakage_ratio_evaluate_high | 1.098 | 0.389 |
| leakage_ratio_worst | 1.099 (evaluate low) | 1.78 (evaluate low) |

The evaluate edge beats the kit gate's rising edge by about 5 % at both corners, and its slower falling
edge, through four series PMOS, by more than half.

Over a cycle in which Z fires, the domino cell with its two buffers takes half again the energy of the kit
gate with its one. Much of the difference is the domino cell's second buffer, whose own switching costs about
twin_buffer_energy. In a cycle of clock alone the domino cell's own supply takes almost nothing, and nearly
all of domino_clock_energy comes from the CLK buffer, its own switching and the CLK pin. The kit gate spends
only its leakage in the same time. The CLK pin's share is the energy that the cell costs the clock every
cycle.

The worst leakage state is evaluate with every input low, the state of a stopped clock, at both corners. The
mean over states hides it at the slow corner, where the kit gate with A high leaks more than any domino
state.

### Check against a hand deck

tests/test_kit_bench.py runs kit.sp at the typical corner beside a separate deck,
tests/cases/kit_or4_fdl_1/hand.sp, with its own timing. It has CLK rising at 3, 7, 11 and 15 ns, and runs A
inside evaluate first, then the fire cycle, then two cycles of clock alone, with the kit gate idle in the
first cycle and toggling in the third. A 0 V source between the CLK buffer and the pin senses the pin current.
The hand deck writes the waveforms with wrdata, and the test finds the crossings and integrates the supply
currents in Python. It takes leakage from three operating points stepped by alter. Every figure and ratio of
the bench must lie within 3 % of the hand deck's.

The test also checks clk_pin_energy against Q × VDD, where Q is the charge into the CLK pin over the rise in
the hand deck's last cycle. In our run of the test Q was 4.15 fC, so Q × VDD = 4.98 fJ, and the bench's
clk_pin_energy is 9 % above it. The difference is the extra short-circuit current of the loaded buffer, about
half of it on each edge, and the test allows 15 %, which a pin left out or counted twice is far outside. The
test further runs kit.sp on a stand-in cell whose Z never rises and expects the post script to fail. Run it
with `.venv/bin/python -m pytest -q tests/test_kit_bench.py` after `make extract`.

## Hold bench

hold.sp holds domino_or4_fdl_1 in evaluate for 100 us, so that the keeper alone holds DYN against the
leakage of the evaluation stack, and measures how far Z rises and how far DYN droops. signoff runs it as
the bench hold_or4_fdl_1 at both locked corners, on the netlist that `signoff extract` writes, and
benches/hold.py turns its measures into the figures of the rows hold_or4_fdl_1, hold_worst_or4_fdl_1 and
droop_or4_fdl_1. The bench's post line is `python3 benches/hold.py benches/domino_or4_fdl_1/hold.sp`,
because hold.py reads the hold states from the deck.

### Stimulus and states

CLK is low for the first 2 ns, which precharges DYN, then rises in 50 ps and stays high for the remaining
100 us of the run. Z carries 10 fF, as in the kit bench. The deck holds the cell in one state.

| state | A, B, C, D | Z in evaluate |
|---|---|---|
| all_low | low | low |

A parallel OR keeps Z low in evaluate only with every input low, so all_low is also the leakiest state
that keeps Z low, and z_peak_worst_pct is the same figure as z_peak_pct for this cell. A cell with a series
stack adds its leakiest false state to its own deck, and hold.py takes the worst over every state that a
deck names.

### Definitions

For each state the deck prints z_peak_STATE, the highest Z from the start of the CLK edge to the end of
the run, and dyn_drop_STATE, the largest drop of DYN below VDD from 10 ns after the start of the edge to
the end. It also prints VDD as supply. DYN is probed as v(xdut.dyn), through its label in the extracted
netlist.

| figure | definition |
|---|---|
| z_peak_pct | z_peak_all_low as a share of VDD |
| z_peak_worst_pct | the largest z_peak over the hold states, as a share of VDD |
| dyn_droop_pct | the largest dyn_drop over the hold states, as a share of VDD |

hold.py finds the states in the deck's measure lines, where each needs both z_peak_STATE and
dyn_drop_STATE, and all_low must be one of them. It fails, naming the deck, on a state with only one of
its measures, and on a measure that the log lacks, prints twice or gives without a number. A failed
ngspice measure prints no value, or the word "failed", and so ends the same way.

The droop with the keeper is a few microvolts, so the deck tightens ngspice's node tolerances (reltol
1e-6, vntol 1 nV), integrates by Gear and takes steps of at most 10 ns. At the default tolerances, DYN on
the extracted cell strayed by up to 0.1 mV at typ_1p20V_25C, and the trapezoidal rule rang by about
0.1 uV from one step to the next.

### Results

From `signoff sim` of the bench hold_or4_fdl_1 at both corners, with the post line above, on the cell as
built (10 sites).

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| z_peak_all_low | 1.58 mV | 2.08 mV |
| dyn_drop_all_low | 0.569 uV | 5.53 uV |
| z_peak_pct and z_peak_worst_pct | 0.132 % | 0.193 % |
| dyn_droop_pct | 0.0000475 % | 0.000512 % |
| ngspice run time, two runs side by side | under 3 s | under 3 s |

The peak of Z comes during the CLK edge. The rising CLK pushes DYN 32 to 35 mV above VDD through the
precharge PMOS, and that step reaches Z through the gate capacitance of the output inverter. From 10 ns
after the edge on, Z stays at 0.13 uV at typ_1p20V_25C and 1.7 uV at slow_1p08V_125C, in the waveforms of
the same deck written by wrdata as tests/test_hold_bench.py does.

Without its keeper, the cell fails the hold row at both corners. On the netlist that the keeper-deletion
fault's build extracts, the deck gives z_peak_pct of 87.7 % at typ_1p20V_25C and 99.9999 % at
slow_1p08V_125C, and dyn_droop_pct of 48.2 % and 92.4 %. In the same runs, with one more measure, Z crossed
10 % of VDD after 62.5 us and 7.92 us of evaluate.

### Tests

tests/test_hold_bench.py runs hold.sp and hold.py in ngspice on a stand-in cell, whose Z and DYN are
sources, with Z and the droop of DYN just past and just inside the limits of the specification. The
stand-in's DYN also dips to half of VDD before the 10 ns are over, and the droop must leave that dip out.
The test then runs the deck on the extracted cell at slow_1p08V_125C and compares dyn_droop_pct and
z_peak_pct with the waveform of the same run, within 1 %. Its other cases feed hold.py made-up logs, with
two states in both orders and with missing, repeated and garbled measures. Run it with
`.venv/bin/python -m pytest -q tests/test_hold_bench.py` after `make extract`.

## Unity noise gain bench

ung.sp measures how large a noise pulse on the inputs can be before Z answers with a larger one. signoff
runs it as the bench ung_or4_fdl_1 (signoff/domino.toml) at both locked corners, and benches/ung.py reads the
log and prints ung_v, the figure of the locked row ung_or4_fdl_1. The deck names the cell only in its
instance line, so the N-FOOT study runs the same deck on its variants by renaming that line.

### Stimulus and states

The cycle is 4 ns. CLK is low until 2 ns and high from 2 to 4 ns, with 50 ps edges, and Z carries 10 fF.
A noise pulse is 0.8 ns wide at half amplitude (20 % of the cycle) with 50 ps edges, on the inputs that
the state names, while the other inputs stay at 0 V. Each state is searched on its own.

| state | inputs pulsed | pulse at full amplitude |
|---|---|---|
| all | A, B, C, D | 2.45 to 3.2 ns |
| a, b, c, d | that input alone | 2.45 to 3.2 ns |
| all_at_edge | A, B, C, D | 2.025 to 2.775 ns, from the midpoint of the CLK edge |

The late pulse leaves the keeper time to settle after CLK rises. all_at_edge is the case of a keeper that is
still weak at the CLK edge, from the user's second review.

### Search

The deck bisects the pulse amplitude as a share of VDD, between 0 and VDD, in 14 steps, so the final bracket is
VDD / 2^14 wide (73 uV at typ_1p20V_25C). A step fails when the highest Z between 2 and 4 ns exceeds the
amplitude, and the figure of a state is the last amplitude tried. The deck prints it as ung_STATE, the final
bracket as ung_STATE_low and ung_STATE_high, and the slope described below as ung_STATE_slope, in V/ns. It
also prints its states on a line "ung states: ..." and VDD as ung_supply, so the post script needs no list of
its own, and a cell with stack states needs only a longer line. ung_v is the lowest figure over the states.

### Failures

The post script prints no ung_v, and fails naming the state, when any state's search is unsound in one of
these ways.

- No amplitude passed, so the crossing is at 0 V or below, or every amplitude passed, so it is at VDD or above.
  After a fixed count of halvings, an end of the bracket that never moved lies within half the final width of
  its start, and that is the test.
- Z is still rising when CLK falls. The deck reruns the state one step below the low end of the final bracket
  and takes Z's slope between 3.9 and 3.99 ns. The state fails when that slope is above 1 mV/ns. A settled Z
  drifts by a few nV/ns in ngspice, and at 1 mV/ns Z would gain less than 2 mV over another whole evaluate.

The rerun stays a step below the low end because the low end itself can leave Z at the balance point of the
keeper loop as CLK falls. There Z hovers and drifts up or down by chance. At slow_1p08V_125C the low end of the
single-input states left Z rising at up to 51 mV/ns in state a, while with CLK held high for 22 ns the crossing of
state a moved by about one step.

A missing, repeated or unreadable figure, a missing states line and a bracket that does not hold its result
also fail, with the log named.

### Results

From `signoff sim signoff/domino.toml ung_or4_fdl_1` on the netlist that `signoff extract` wrote for the
layout in the work tree. The logs are in build/signoff/domino.sim.ung_or4_fdl_1/spec/ung_or4_fdl_1/CORNER/.

| state | typ_1p20V_25C (V) | slow_1p08V_125C (V) |
|---|---|---|
| all | 0.5859 | 0.5497 |
| a | 0.7394 | 0.6972 |
| b | 0.7394 | 0.6972 |
| c | 0.7394 | 0.6972 |
| d | 0.7394 | 0.6971 |
| all_at_edge | 0.5863 | 0.5505 |
| ung_v | 0.5859 (all) | 0.5497 (all) |

Four inputs pulsed together discharge DYN through four devices in parallel, so all is the lowest state at both
corners. The early pulse costs nothing here, since the keeper of this cell is on from the start of evaluate.
The deck of the OR4 sizing study, run on the same netlist, gives the same figure for all at both corners. The
figures that the study reports for this sizing (0.587 V and 0.552 V) came from an earlier layout of it. The deck
takes about 32 s a corner on one thread.

### Checks

tests/test_ung_bench.py runs the deck on a behavioural stand-in (tests/cases/ung_or4_fdl_1/standin.spice)
whose crossing is a chosen value for each input. It expects every state within one step of its crossing,
a failure that names the state for a crossing just above VDD or just below 0 V, a pass a step or two inside
either end, and a failure when Z still rises at CLK fall. It also runs the deck on the extracted cell at the
typical corner beside tests/cases/ung_or4_fdl_1/linear.sp, which steps the amplitude of all four inputs from
0.4 to 0.8 V in 2 mV steps, and requires the bench to lie within two of those steps of the linear crossing.
Run it with `.venv/bin/python -m pytest -q tests/test_ung_bench.py` after `make extract`.
