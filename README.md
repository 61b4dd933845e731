# CISTAP

CISTAP is a 2-bit, 45-degree switched-type phase shifter hard macro on IHP SG13G2
for 24.25 to 43.5 GHz, with production trim. It supplies the two fine bits of
the phase control in the element channel of a 5G phased-array transceiver.
Four linear-phase 4th-order all-pass networks sit in parallel between two SP4T
switches, so the signal passes two switches and one network in every state.
Each network carries a 3-bit capacitor bank for trim, a full-size bank on the
+90 and +45 networks and a finer one on the 0 and -45 networks, and control
logic on the 1.08 to 1.32 V supply decodes the phase word and holds the trim
codes. The RF path is passive and draws no static current. The two SP4Ts (one
drawn cell) and the banks form the drawn core, and every bench simulates them
as extracted from their layout.

```
             vdd, vss, rst_n, scan_clk, scan_en, scan_in -> scan_out
                                   |
   phase[1:0] ------------> cistap_ctrl (sg13g2_stdcell)
                             | sel[3:0]          | trim0..trim3 [2:0]
                             v                   |
                       gate_driver x4            |
                        | on[3:0] off[3:0]       |
           +------------+------------------+     |
           v                               v     v
 rf_in ---- sp4t_in ==line== apn_p90 (+trim_bank)      ==line== sp4t_out ---- rf_out
                    ==line== apn_p45 (+trim_bank)      ==line==
                    ==line== apn_0   (+trim_bank_fine) ==line==
                    ==line== apn_m45 (+trim_bank_fine) ==line==
```

| phase[1:0] | network | relative phase |
|---|---|---|
| 0 | apn_p90 (+90 deg offset) | 0 deg (reference) |
| 1 | apn_p45 (+45 deg) | +45 deg |
| 2 | apn_0 (0 deg) | +90 deg |
| 3 | apn_m45 (-45 deg) | +135 deg |

## Results

Every figure below comes from the CI run of commit 712c8b8 on a clean clone
with an empty HOME (`.ci/run`, green; `signoff run signoff/cistap.toml`
ends SIGNOFF OPEN, with trim reach the only open row). There the SP4T's and
SPDT's port pads stand 0.3 um from their substrate rings, and each cell
holds 0.16 fF less wiring than in the CI run of b744401. Against that run's
printed figures, S11 and S22 (and their budget rows) read 0.01 dB lower, the
SP4T alone 0.01 dB lower with its worst corner now ff_hot, and the worst
yield die 0.01 deg lower; every other row of the tables below but the two
cells' wiring reads the same to its last printed digit. In the run of b744401 every 2-bit figure read as in the runs of
e1e1505 and dcbf37d to its last printed digit. The gate drivers are
drawn and simulated as extracted, and the trim table was simulated on them.
Against the run of 75be05a, where the drivers were their schematic, the
settling time fell from 1.78 to 1.76 ns and the trimmed error from 1.55 to
1.54 deg (run of 0ace21d). Since then the walk bench takes walk3's 1.8 ps
step and 8 ns dwells (section Run time), which moved the walk's error from
0.82 to 0.84 deg at tt and from 1.85 to 1.86 deg at ss_hot and the settling
from 1.76 to 1.73 ns; idle at reltol 1e-3 reads 0.05342 uA against
0.05348 uA, and every other figure is unchanged to its last printed digit. The SP4Ts, the four banks and the four gate drivers are simulated as
extracted from their layout (capacitance only). The logic is its
synthesised netlist as the kit's cell schematics, and the networks, coils
and lines are the lumped models, so sign-off reports the benches that hold
the logic as simulated from the schematic. Worst is the worst over the five
corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) unless the row names its own.
`doc/datasheet.rst` gives typical and best figures as well.

| row | limit | worst | where | bench, source |
|---|---|---|---|---|
| phase error before trim, 24.25 to 43.5 GHz | 22.5 deg | 5.08 deg | ss_hot | sparams, extracted core |
| same, 8 mismatch samples | 22.5 deg | 3.33 deg | tt | sparams, extracted core |
| insertion loss, codes 0, 4, 7 | 12 dB | 9.90 dB | ss_hot | sparams, extracted core |
| RMS gain error, worst over 81 code choices | 1.0 dB | 0.48 dB | ss_hot | sparams, extracted core |
| S11, codes 0, 4, 7 | -8 dB | -10.81 dB | ss_hot | sparams, extracted core |
| S22, codes 0, 4, 7 | -8 dB | -10.84 dB | ss_hot | sparams, extracted core |
| RMS phase error after trim, both bands | 7 deg | 1.54 deg | ff_hot | trim, extracted core |
| phase error at 28 GHz, logic acting | 22.5 deg | 0.84 deg (tt), 1.86 deg (all) | ss_hot | walk, extracted core |
| settling after a phase-word edge | 10 ns | 1.73 ns | ss_cold | walk, extracted core |
| static supply current | 1 uA | 0.053 uA | tt | idle, extracted core |
| model against transistors, phase difference at 28 and 39 GHz, codes 0, 4, 7 | 3 deg | 0.24 deg | ss_hot | model |
| dice of 200 within 7 deg RMS after trim | at least 95 % | 100 % (worst die 3.02 deg at ss_hot, none out of range) | every corner | yield, model |
| failed checks of the logic bench | 0 | 0 | | logic, RTL in Icarus |
| outputs unknown after reset | 0 | 0 | | logic, RTL in Icarus |
| worst setup slack, slow and fast, 5 % derate | 0 ns | 1.47 ns | | flow, routed logic |
| worst hold slack, slow and fast, 5 % derate | 0 ns | 0.13 ns | | flow, routed logic |
| routing, antenna, electrical and DRC violations | 0 | 0 | | flow, routed logic |
| insertion loss at 28 GHz (stretch) | 9 dB | 8.43 dB | ss_hot | sparams, extracted core |
| phase error after trim, 16 to 48 GHz (stretch) | 22.5 deg | 14.3 deg | ff_cold | trim, extracted core |

The project's own rows from the same run, and those of the drawn cells'
configurations in the same CI run (each SIGNOFF PASS with DRC and LVS clean):

| row | limit | worst | where |
|---|---|---|---|
| S11 and S22 of the whole path, codes 0, 4, 7 (budget) | -10 dB | -10.81 dB, -10.84 dB | ss_hot |
| RMS phase error after trim, 8 mismatch samples | 7 deg | 1.49 deg | tt |
| wrong trim bits inside the banks and at scan_out (scan bench) | 0 | 0 | tt |
| largest trim step, bank bits on ideal sources | 3 deg | 2.29 deg | ss_cold |
| trim reach, states 1 to 3 against state 0 | 10 deg | 4.47 deg (unmet) | ff_hot |
| code-4 capacitance of each bank's block run against what synthesis absorbed | 5 % | 0.21 % | tt |
| SP4T return loss, port and on throw, standalone (`sp4t`) | -14 dB | -14.47 dB | ff_hot |
| code-step non-linearity (`trim_bank`) | 0.5 LSB | 0.026 LSB | ff_hot |
| code-step non-linearity (`trim_bank_fine`) | 0.5 LSB | 0.038 LSB | ff_hot |
| delay from input to on and off, 2-bit load (`gate_driver`) | 0.3 ns | 0.197 ns | ss_hot |
| delay from input to on and off, stage load (`gate_driver_stage`) | 0.3 ns | 0.278 ns | ss_cold |
| SPDT on-path loss at 43.5 GHz, match included (`spdt`) | 2.1 dB | 2.09 dB | ss_hot |

| cell | area | wiring capacitance |
|---|---|---|
| `sp4t` | 1444 um2 | 100.5 fF |
| `trim_bank` | 6675 um2 | 223.2 fF |
| `trim_bank_fine` | 5412 um2 | 180.7 fF |
| `gate_driver` | 51 um2 | 4.2 fF |
| `gate_driver_stage` | 103 um2 | 14.5 fF |
| `spdt` | 1101 um2 | 66.7 fF |

The routed logic holds 64 cells in a core of 3375 um2. The whole macro,
with the coils, lines and network capacitors estimated, comes to about
0.31 mm2 (`doc/datasheet.rst`, section Area).

All six planted faults were caught in that run. The crossings of the
specification's ranges are in `doc/crossings.rst`. Every row of the
specification holds there, while slow transistors with fast passives at 85 C
take the whole path to -9.89 dB (S11) and -9.35 dB (S22) against the -10 dB
budget, and two crossings take the SP4T alone past its -14 dB. Three recorded
attempts on the SP4T's match did not mend them, so those cases stand in
`signoff/pending` with their best figures.

### Release

`signoff run signoff/cistap.toml --release` and `signoff run
signoff/cistap3.toml --release` were run side by side on a clean clone of
b744401, and not again on 712c8b8. Both ended SIGNOFF OPEN (exit 0),
and neither left a row open but those that three recorded attempts show out
of reach:

| configuration | what it printed | why |
|---|---|---|
| `cistap` | 24 of 25 spec items passed; `trim_reach` unmet at 4.47 deg (ff_hot) against 10 deg, recorded as out of reach; all three faults caught | the row names its three attempts in `out_of_reach` (`signoff/attempts/trim_reach_*.txt`), so the release bar lets it stand, printed as unmet with its best figure |
| `cistap3` | 24 of 25 spec items passed; `insertion_loss` unmet at 17.14 dB (ss_hot) against 12 dB, recorded as out of reach; stretch rows `insertion_loss_28ghz`, its budget row and `trimmed_band_16_48` printed as missed; all three faults caught | the loss row names its three attempts (`signoff/attempts/insertion_loss3_*.txt`); stretch rows gate nothing |

Every other row of both configurations, `model_agreement` and
`trimmed_yield` at three bits included, was met at every corner, with the
figures of the CI run of b744401. The clone had no `../shared` beside it, so its lock
check printed N/A; `signoff lock` in the working tree found the three locked
files equal to the lock. Earlier, the same command on 6b6691b had ended
SIGNOFF FAIL because `trim_reach` did not yet name its attempts.

### Run time

The walk bench simulates 37 ns (state 0 from reset, then four dwells of
8 ns on states 1, 2, 3 and 0) with a largest step of 1.8 ps, Gear
integration, reltol 1e-3 and the KLU solver, as walk3 does. Against 1.2 ps
and 12 ns dwells at tt on the extracted core it moved the state errors by at
most 0.16 deg, the settling of every edge by at most 0.02 ns and the output
level by 5 %. With 8 ns dwells, 1.8 ps took 400 s of CPU where 1.2 ps took
590 s beside it (1.2 ps with 12 ns dwells had taken 702 s), and the dwell
alone moved no error by more than 0.011 deg. An earlier comparison, before
the fine bank and the extracted SP4T were in, found that a 2.4 ps step moved state 2's
error by 0.62 deg and two settling times by 0.26 and 0.22 ns, past the
0.5 deg and 0.2 ns allowed. A state still moving at the end of its dwell
reads as never settled and fails the 10 ns row.

The order of the trim word is read by the scan and scan3 benches (550 and
790 ns), so the planted trim-bus fault reruns one of them in about 100 s in
place of the whole idle bench. idle, idle3 and the scan benches run reltol
1e-3, at which the currents read within 0.2 % of those at 1e-4.

`.ci/run` on clean clones with an empty HOME, on all eight cores of this
machine:

| commit | what changed | wall time | CPU (user) |
|---|---|---|---|
| 0ace21d | every leaf drawn; make sparams before sign-off, 3-bit configuration at nice 10 | 31.7 min | 192.3 min |
| f42ecd7 | make sparams beside sign-off, no nice | 31.7 min | 195.7 min |
| ccd1db5 | as f42ecd7, 3-bit configuration at nice 5 | 39.5 min | 260.1 min |
| b28352f | scan and scan3 benches; idle and scan decks at reltol 1e-3 | 36.3 min | 244.6 min |
| e1e1505 | walk at 1.8 ps and 8 ns dwells; trim tables' codes side by side; tests beside sign-off | 25.5 min | 187.8 min |
| dcbf37d | shared inputs of the RF-off benches, pulse-train clocks in idle and idle3, bench comments | 24.0 min | 178.7 min |
| b744401 | model3 and yield3 at five corners, the stage's bank fault, the trim solver summed by state | 23.6 min | 161.9 min |
| e269780 | as b744401 (datasheet only), held to two cores | 78.4 min | 152.0 min |
| c30d42a | yield decks of 40 state copies at both bit counts, area through the netlist reader; every row as in the runs of b744401 and e269780 | 21.9 min | 150.4 min |

By the single runs at tt quoted in the decks, b28352f should have taken
about 6 CPU minutes off the run of f42ecd7 (scan, scan3 and the fault's
rerun of scan add about 6, the fault's rerun of idle is gone, about 5, and
the shorter idle decks at reltol 1e-3 take about 7 off), yet its run took
49 CPU minutes more; the cause was not looked for. In the run of e1e1505
the CPU total is past 180 minutes (in that of dcbf37d, whose rows read
the same to the digits printed here, 178.7). From the run folders' file times, where
each run shares the cores with the others, the ten walk runs took 48 % of
the summed times of the bench runs (1043 to 1123 s each), the 13
sparams3 runs 13 %, the trim and trim3 runs 12 %, idle, idle3, scan and
scan3 9 % and the two gate-driver configurations' benches 6 %. The 2-bit
configuration ended after 1359 s of sign-off and the 3-bit one after 1502 s,
which ends the run. The build, the trim tables included, takes 25 s before
sign-off starts, and the tests run beside sign-off (112 s there).

Held to two cores (`taskset -c 0,1`), `.ci/run` on a clean clone of e269780
(the code of b744401 with the datasheet's 3-bit section) with an empty HOME
was green in 78.4 minutes with 152.0 CPU minutes, every verdict as on eight
cores. The 2-bit configuration ended about 64 minutes after the run began.
The machine's other six cores were idle during the run. The last two-core
time before it, 73.6 minutes, was taken for e17e4a7 (the 3-bit first cut,
without the drawn SPDT and drivers).

The run of b744401 adds model3 and yield3 at five corners and the stage
fault's rerun of model3. By their folders' file times model3 took 100 to
110 s a corner and yield3 90 to 111 s, 230 s at tt. yield3 printed 114 s of
CPU at tt and 55 to 60 s at the others, and model3 takes about 60 s alone. Its CPU total still fell by 16.8 minutes against
the run of dcbf37d. The ten walk runs took 825 to 879 s each where they had
taken 1043 to 1123 s in the run of e1e1505, so the same decks cost less CPU
when fewer runs share the machine; the cause was not looked for further.
The 2-bit configuration ended about 1140 s after the clone was made and the
3-bit one about 1410 s after it.

Before the 3-bit configuration, `.ci/run` took 21.4 minutes on all eight
cores (6b6691b), and 21.6 minutes held to six cores and 50.5 minutes held to
the other two on clean clones of 92dcf16 run side by side. The model bench
takes about 30 s of CPU a corner, the yield bench 30 to 120 s, the logic
bench 2 s and the flow about 100 s.

## Networks

`make synth` solves Herrmann's Chebyshev equations by Gauss-Newton for four
4th-order networks with delta = 0.015 rad, takes the Type I (-45 deg) network
as the reference, and sets Q_pole of each Type II network so that the bands
align. The Type II bands are narrower than the reference's, so alignment
matches band edges rather than centres: +90 and +45 meet the reference's lower
edge, and 0 deg covers the aligned upper edge. The aligned band runs from 20.6
to 49.8 GHz (ratio 2.43, centre 32.0 GHz), which leaves room for the +-5 %
that the capacitor corners move every network. The realised relative ripple
of the element values with Q = 15 coils is at most 2.2 deg over 24.25 to
43.5 GHz with every capacitor at 0.9 and 1.1 times its value.

| network | Q_pole | k of the coupled coil | trim tap |
|---|---|---|---|
| apn_p90 | 0.550 | 0.536 | Cb2 |
| apn_p45 | 0.552 | 0.534 | Cb2 |
| apn_0 | 0.578 | 0.600 | Cb1 |
| apn_m45 | (Type I) | 0.264 | Cb1 |

The tap capacitor of each network sits at the bank's end of its tap wire and
absorbs its own bank at reset code 4, as extracted from the layout at tt:
179.3 fF for `trim_bank` on apn_p90 and apn_p45, and 96.5 fF for
`trim_bank_fine` on apn_0 and apn_m45, where apn_m45 absorbs 7 fF (about one
fine code) less to keep its match at code 0. The fine bank is on the Cb1
taps because apn_m45 moves about four times as far per fF as the Cb2
networks, so the full-size bank there set the worst S11 and S22. These
figures come from the model of the element values in `cistap/networks.py`,
as `make synth` prints them, and from `benches/trim_bank.sp` and
`benches/trim_bank_fine.sp` on the extracted banks.

## Layout

The drawn core is the SP4T, placed at input and output, the two bank sizes
and the gate driver, and the 3-bit stage adds the SPDT and a larger driver
size. `make layout` runs one Magic Tcl script per cell under `layout/` on the
kit's own device generators and writes `build/layout/CELL.gds`, which
`layout/finish_gds.py` completes with the resistor layers that Magic leaves
out. `make pex` writes the extracted netlists (capacitance only) to
`build/extracted/`, and `make views` draws `doc/layout_CELL.png`. The coils,
lines and networks stay lumped models outside the core, because the kit has
no inductor model.

| cell | script | drawn as | own configuration |
|---|---|---|---|
| `sp4t` | `layout/sp4t.tcl` | one arm (30 um series and 20 um shunt device in 2.5 um fingers, gate resistors beside them) placed four times around a TopMetal1 and TopMetal2 hub, C1, the port bleed and a substrate ring | `signoff/sp4t.toml`, return loss at the port and the on throw |
| `trim_bank` | `layout/trim_bank.tcl` | 4.5 um cap_cmim units with 10-finger switches in a row, 4 2 4 1 4 2 4 between two dummies, bias resistors beside the switches | `signoff/trim_bank.toml`, code-step non-linearity |
| `trim_bank_fine` | the same script | 3.2 um units with 6-finger switches | `signoff/trim_bank_fine.toml`, the same row |
| `gate_driver` | `layout/gate_driver.tcl` | two inverters (MP1 3 um in 2 fingers, MN1 1.5 um, MP2 4 um in 2 fingers, MN2 2 um), an NWell tap row to vdd and a substrate tap row to vss | `signoff/gate_driver.toml`, delay from the input to on and off on the 2-bit load |
| `gate_driver_stage` | the same script | the same two inverters, 12 and 9 um then 16 and 10 um | `signoff/gate_driver_stage.toml`, the same delay on the stage's load |
| `spdt` | `layout/spdt.tcl` | the SP4T's arm (`layout/arm.tcl`, 19 series and 5 shunt fingers of 2.5 um) and its mirror image about a TopMetal1 and TopMetal2 hub, C1 59 fF, the port bleed and a substrate ring | `signoff/spdt.toml`, on-path loss at 43.5 GHz |

The match coils L0, L1 and LT outside the SP4T are tuned on the extracted
cell, whose hub holds about 90 fF with every path off. The drawn SP4T is
1444 um2 with 100.5 fF of wiring (from `signoff run signoff/sp4t.toml`).

![SP4T](doc/layout_sp4t.png)

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`, for the GDS finishing
step, the layout views and the flow's DRC), OpenVAF for the Verilog-A model,
Icarus Verilog for the logic bench, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME` for the logic's flow, and Python 3 with numpy, scipy,
scikit-rf, matplotlib and pytest. The sign-off
command `signoff` is a tool this project needs: only a run whose last line says
SIGNOFF PASS is signed off.

Run the main job, the S-parameters of all four states at one corner and
temperature:

    make sparams CORNER=ss TEMP=-40

Pass the tests:

    make test

`CORNER` takes a process (tt, ss or ff) or a corner of
`signoff/corners.limits.toml` (tt, ss_hot, ss_cold, ff_hot, ff_cold). A
process runs with the supply and passives of its hot corner, so ss means
1.08 V with the wcs passives of ss_hot. `TEMP` sets the temperature from -40
to 85 C and defaults to the corner's own. Only a `TEMP` given on the make
command line is used, because shells often set `TEMP` in the environment. Any
other value is refused with a list of what is allowed.

The command simulates the sparams bench through `signoff sim` with the kit's
models and whatever layout the sign-off configuration holds, without mismatch
samples. It prints the same figures as the sign-off bench and keeps its
results in `build/sparams/CORNER_TEMP/` (for example `build/sparams/ss_-40/`),
which a run at another corner leaves in place.

| file | contents |
|---|---|
| `sp_cC_sS.s2p` | S-parameters of state S at trim code C (0, 4 or 7), 10 to 60 GHz |
| `sparams.png` | phase error, \|S21\|, S11 and S22 of the four states |
| `run/` | the sign-off deck, log and run folder |

Other commands:

| command | what it does |
|---|---|
| `make yield` | 200 Verilog-A model dice at tt (or `CORNER=`, seed `YIELD_SEED=`), each trimmed by the product solver; prints the yield, the worst die and the draws, and writes `build/yield/CORNER/trimmed_rms_error.png`. `BITS=3` does the same for the 3-bit macro into `build/yield3/CORNER/`; any other `BITS` is refused |
| `make compression` | 28 GHz power sweep of state 0 at tt and ss_hot, printing the input 1 dB compression point |
| `make flow` | the control logic through the stock OpenROAD flow into `build/flow` |
| `make flow3` | the 3-bit control logic through the same flow into `build/flow3` |
| `make model` | compiles the Verilog-A model under `models/` to `build/model/*.osdi` (part of `make all`) |
| `make pex` | extracts the drawn cells into `build/extracted/` |

`make yield` runs `make pex` first, so its dice stand on the extracted SP4T
and banks as the sign-off bench's do, and at tt with the default seed it
prints the sign-off bench's figures (100 %, worst die 2.22 deg in a run of
10728f7).
`make compression` gave +9.25 dBm at tt and +7.57 dBm at ss_hot on a clean
clone of 6b6691b.

`make blocks` runs the design-only block benches at tt (the four networks
alone, the gate driver, the trim bank per code and the logic's scan and
decode) and prints their figures. They judge nothing; the rows above are
judged only by `signoff run`.

## Trim

Production trim measures S21 of the four states at reset code 4 at 28 and
39 GHz, one Touchstone file per state, and finds the four codes that minimise
the RMS phase error over both frequencies:

    make trim DUT=die.s2p

reads `die_s0.s2p` to `die_s3.s2p`. Every file must hold two ports, finite
values, one record a line, points within 1 MHz of 28 and 39 GHz and the same
grid as the others, or the command stops and names the file and what is
missing. It prints the codes, the scan word and the predicted residual at each
frequency, and exits with "out of trim range" when a residual exceeds 7 deg.
Shift the scan word in with `scan_en` high, first bit first: the first bit
lands in trim3[2] and the twelfth in trim0[0]. The command also prints the
word's length. `make trim-table` remakes the sensitivity table
`cistap/trim_table.csv` at the typical corner on the drawn SP4T, banks and
gate drivers as extracted. The table holds each bank's bit nets on ideal
sources. In the macro the logic drives them, and each code moves the phase
somewhat further than the table says, so the solver over-corrects a little
and the check of step 6 in the datasheet's procedure stands. An earlier
table came from the schematic leaves, where the full-size bank steps about
30 % further at code 0 than as drawn, so the solver under-corrected the
part.

A die of the 3-bit macro has eight state files, and `make trim` refuses it
without `BITS=3`, naming the files beyond die_s3.s2p, because a 12-bit word
in the 18-bit chain would leave the stage at reset or shift every code by six
places. Section 3-bit mode gives the command at three bits.

A simulated die can be trimmed from a `make sparams` run. Give the code-4 set
of its folder, and the command reads `sp_c4_s0.s2p` to `sp_c4_s3.s2p`:

    make trim DUT=build/sparams/ss_-40/sp_c4.s2p

## 3-bit mode

The 3-bit macro `cistap3` cascades the 2-bit path with a 180-degree stage, so
the phase word phase[2:0] steps the full circle in 45-degree steps. The stage
holds two SPDT switches and an aligned pair of all-pass networks of its own,
`apn180_p135` (Type II, +135 deg) and `apn180_ref` (Type I, -45 deg), each
with a trim bank. The 2-bit macro is unchanged inside it and stays a product
of its own, signed off by `signoff/cistap.toml`.

```
             vdd, vss, rst_n, scan_clk, scan_en, scan_in -> scan_out
                                   |
   phase[2:0] -----------> cistap3_ctrl (sg13g2_stdcell)
                  | sel[3:0]   | sel180[1:0]      | trim0..trim5 [2:0]
                  v            v                  |
 rf_in -- cistap_rf (2-bit) ==line== spdt ==line== apn180_p135 (+trim_bank)      ==line== spdt -- rf_out
                                          ==line== apn180_ref  (+trim_bank_fine) ==line==
```

State s = 4 phase[2] + phase[1:0] has the nominal relative phase 45 s.

| phase[2:0] | 2-bit network | stage network | relative phase |
|---|---|---|---|
| 0 | apn_p90 | apn180_p135 | 0 deg (reference) |
| 1 | apn_p45 | apn180_p135 | +45 deg |
| 2 | apn_0 | apn180_p135 | +90 deg |
| 3 | apn_m45 | apn180_p135 | +135 deg |
| 4 | apn_p90 | apn180_ref | +180 deg |
| 5 | apn_p45 | apn180_ref | +225 deg |
| 6 | apn_0 | apn180_ref | +270 deg |
| 7 | apn_m45 | apn180_ref | +315 deg |

`cistap3_ctrl` shares its decoder and scan register with `cistap_ctrl`
(`rtl/cistap_decode.sv`, `rtl/cistap_trim_chain.sv`). sel180[0] is asserted
for phase[2] low and sel180[1] for phase[2] high. The trim chain holds 18
bits, and rst_n sets every code to 4. Shift a word in with scan_en high, first
bit first.

| bits of the word | register | bank | network |
|---|---|---|---|
| 1 to 3 | trim5[2:0] | `trim_bank_fine` | apn180_ref (states 4 to 7) |
| 4 to 6 | trim4[2:0] | `trim_bank` | apn180_p135 (states 0 to 3) |
| 7 to 9 | trim3[2:0] | `trim_bank_fine` | apn_m45 (states 3 and 7) |
| 10 to 12 | trim2[2:0] | `trim_bank_fine` | apn_0 (states 2 and 6) |
| 13 to 15 | trim1[2:0] | `trim_bank` | apn_p45 (states 1 and 5) |
| 16 to 18 | trim0[2:0] | `trim_bank` | apn_p90 (states 0 and 4) |

scan_out is trim5[2], so a word shifted in emerges at scan_out in the order it
went in. The last twelve bits of a 3-bit word are the 2-bit word of the same
four codes.

### The stage

| block | what it is |
|---|---|
| `apn180_p135`, `apn180_ref` | 4th-order networks from `make synth`, aligned by the 2-bit procedure with the +135 network's lower band edge on the reference's. delta 0.015 rad, centre 32.5 GHz, aligned band 21.5 to 49.2 GHz (23.0 to 46.0 GHz with the capacitor corners), Q_pole of apn180_p135 0.667, k 0.384 (apn180_p135) and 0.269 (apn180_ref). Realised relative ripple 1.94 deg, 1.81 and 2.07 deg with every capacitor at 0.9 and 1.1 times its value |
| `spdt` | drawn leaf (`circuits/spdt.sch`, `layout/spdt.tcl`): 47.5 um series devices in 19 fingers, 12.5 um shunt devices, C1 59 fF and the port bleed |
| `spdt_matched` | the SPDT with L0 95 pH, L1 250 pH and 140 pH at each throw, tuned on the extracted cell |
| `gate_driver_stage` | drawn leaf (`circuits/gate_driver_stage.sch`, drawn by `layout/gate_driver.tcl`): the two inverters of `gate_driver`, the first 9 um n and 12 um p, the second 10 um n and 16 um p |
| `stage180_rf` | two `spdt_matched`, 400 um of line on each side of each network, `trim_bank` on the Cb2 tap of apn180_p135 and `trim_bank_fine` on the Cb1 tap of apn180_ref, two `gate_driver_stage` |
| `cistap3_rf`, `cistap3` | `cistap_rf`, a 500 um interstage line and `stage180_rf`; with the `cistap3_ctrl` netlist |

The reference takes the fine bank because the full-size bank on its Cb1 tap
takes S11 to -7.9 dB at code 0. The line lengths are set by the match, not
by the floorplan: the stage reached -12.2 dB at ss_hot with 150 um lines, and
the cascade's S11 was -9.97 dB there with a 250 um interstage line.

### Commands at three bits

    make sparams CORNER=ss TEMP=-40 BITS=3

runs the sparams3 bench (eight states at codes 0, 4 and 7, and at mixed codes
with the 2-bit banks at 0 and the stage's at 7 and the reverse) and writes
`sp_cC_sS.s2p`, `sp_mA_B_sS.s2p` and `sparams.png` to
`build/sparams3/CORNER_TEMP/`, which a 2-bit run does not touch. `BITS` takes
2 or 3, and 2 is the default.

    make trim DUT=die.s2p BITS=3

reads `die_s0.s2p` to `die_s7.s2p`, measured at reset code 4, and prints the
six codes, the 18-bit scan word with its length and the predicted residuals.
It stops with "out of trim range" when a residual exceeds 7 deg, and stops
naming the files when any of the eight is missing. The solver predicts each
state from its own 2-bit bank and its stage bank, with the committed tables
`cistap/trim_table.csv` and `cistap/trim_table_stage.csv` (the stage alone,
every cell extracted), and searches all 8^6 code sets. Among sets
within 0.1 deg of the best residual, the one whose stage codes lie nearest 4
wins, because it keeps the stage's two paths at equal loss.

### Results at three bits

Every figure below comes from the CI run of commit 712c8b8 on a clean clone.
There the SP4T's and SPDT's port pads stand 0.3 um from their substrate
rings, and each cell holds 0.16 fF less wiring than in the CI run of
b744401. Against that run's printed figures, the phase error before trim
reads 0.02 deg lower, S11 0.01 dB lower, S22 and the stage's return loss
0.06 dB higher, and the trimmed error 0.01 deg lower in the bands and
0.02 deg lower from 16 to 48 GHz; every other row of the table below reads
the same to its last printed digit. In the run of b744401 every
3-bit figure met before read as in the run of e1e1505 to its last printed
digit. Every
leaf is drawn and simulated as extracted, with the SPDT and the stage's
driver new since the first cut, and the logic is its synthesised netlist as
the kit's cell schematics, so sign-off reports walk3, idle3 and scan3 as
simulated from the schematic. Worst is over the five corners unless the row names its
own. In the run of b744401, on the drawn SPDT against its schematic, the loss
fell from 17.75 to 17.14 dB, the phase error before trim rose from 7.71 to
8.76 deg and the cascade's S11 from -10.39 to -10.04 dB, all at ss_hot.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| phase error before trim, eight states, codes 4 and mixed | 22.5 deg | 8.74 deg | ss_hot | sparams3 |
| same, 8 mismatch samples | 22.5 deg | 6.65 deg | tt | sparams3 |
| insertion loss, codes 0, 4, 7 and mixed (specification) | 12 dB | 17.14 dB (unmet, three recorded attempts) | ss_hot | sparams3 |
| insertion loss, same, against the cascade's budget | 18 dB | 17.14 dB | ss_hot | sparams3 |
| insertion loss at 28 GHz (stretch) | 9 dB | 15.25 dB (unmet) | ss_hot | sparams3 |
| insertion loss at 28 GHz against the budget (stretch) | 13 dB | 15.25 dB (unmet) | ss_hot | sparams3 |
| RMS gain error, worst over the code choices | 1.0 dB | 0.60 dB | ss_hot | sparams3 |
| S11, codes 0, 4, 7 and mixed | -8 dB | -10.05 dB | ss_hot | sparams3 |
| S22, same | -8 dB | -12.31 dB | ff_hot | sparams3 |
| S11 and S22 against the -10 dB budget | -10 dB | -10.05 dB, -12.31 dB | ss_hot, ff_hot | sparams3 |
| stage S11 and S22, both paths, codes 0, 4, 7 | -13.3 dB | -14.12 dB | ff_hot | stage180 |
| RMS phase error after trim, eight states, both bands | 7 deg | 3.43 deg | ss_hot | trim3 |
| same, 8 mismatch samples | 7 deg | 2.80 deg | tt | trim3 |
| phase error after trim, 16 to 48 GHz (stretch) | 22.5 deg | 38.08 deg (unmet) | ff_cold | trim3 |
| phase error of states 4 and 3 at 28 GHz, logic acting | 22.5 deg | 0.47 deg (tt), 1.59 deg (five corners) | ss_cold | walk3 |
| settling after a phase-word edge, phase[2] alone and all three bits | 10 ns | 2.19 ns | ss_cold | walk3 |
| static supply current | 1 uA | 0.083 uA | tt | idle3 |
| 3-bit model against transistors, phase difference of the eight states at 28 and 39 GHz, codes 0, 4, 7 | 3 deg | 0.31 deg | ss_hot | model3 |
| dice of 200 within 7 deg RMS over the eight states after trim | at least 95 % | 100 % (worst die 4.45 deg at ss_cold, none out of range) | every corner | yield3, model |
| code-4 capacitance of the bank on each network's tap against what synthesis absorbed | 5 % | 0.21 % | tt | model3 |
| wrong trim bits inside the six banks and at scan_out | 0 | 0 | tt | scan3 |
| failed checks of the 3-bit logic bench (36246 checks) | 0 | 0 | | logic3, RTL in Icarus |
| outputs unknown after reset (9403 checks) | 0 | 0 | | logic3, RTL in Icarus |
| worst setup slack, slow and fast, 5 % derate | 0 ns | 1.46 ns | | flow3, routed logic |
| worst hold slack, same | 0 ns | 0.11 ns | | flow3, routed logic |
| routing, antenna, electrical and DRC violations | 0 | 0 | | flow3, routed logic |

The stage alone loses at most 6.76 dB (ss_hot, budget 7.3 dB), its two paths
differ by at most 0.42 dB in loss and 2.42 deg from 180 deg (ss_cold), and
trim3 chose the stage codes 5 and 4 at tt. The routed 3-bit logic holds 96
cells in a core of 4834 um2. The three planted faults of the 3-bit
configuration and the SPDT's layout fault were caught in the same run. From
16 to about 18 GHz, below the stage's aligned band, the fast corners take the
trimmed error past the 16 to 48 GHz stretch row, and from 20.25 to 48 GHz the
worst state is 7.45 deg off (`doc/design_notes.rst`).

The model3 bench took 100 to 110 s a corner in the run of b744401 and yield3 90 to
111 s, 230 s at tt, where the global MOS spread takes eight statistical
block runs (115 s of CPU at tt alone, about 58 s at the others). In the
model3 files of that run at tt and code 4, the states' relative phase on the
model stays within 0.65 deg of the transistors from 10 to 60 GHz, and
|S21| within 0.35 dB up to 50 GHz and 0.73 dB at 60 GHz.
The SPDT's block run at tt gives 13.7 Ohm on, 20.1 fF off and 51.8 Ohm for
the shunt device. In the yield3 dice files of that run bank 2 (the fine bank
on apn_0) ends at a code limit most often: at code 7 in 137 of 200 dice at
ff_cold, 129 at ff_hot and 49 at tt, and at code 0 in 86 at ss_cold and 67
at ss_hot (at two bits 53 at ff_cold and 34 at ss_hot). This is the short
reach of the `trim_reach` row, and every one of these dice still trims
within 7 deg.

The logic benches share the reference register (`benches/logic/scan_tester.svh`,
with the code count as its parameter), and `flow/config3.mk` includes
`flow/config.mk` and sets only the design name, sources, constraints and
area. logic3 and flow3 reran with every figure as before: 36246 checks and
9403 reset checks without a failure or unknown, setup slack 1.462 ns, hold
slack 0.114 ns and 96 cells in 4834 um2, as are the 2-bit logic and flow.

The specification's 12 dB loss row is missed by the cascade of two passive
stages, and stands in `signoff/pending` after three recorded attempts
(`signoff/attempts/insertion_loss3_*.txt`). The 2-bit path alone loses
9.90 dB at ss_hot and the stage 6.76 dB there, so 12 dB would leave the stage
the loss of one SPDT. The drawn SPDT alone reaches -14.58 dB at ff_hot
against its -17 dB budget, after three recorded attempts
(`signoff/attempts/spdt_match_*.txt`), because its coils are set for the
stage's -13.3 dB row and the cascade's -10 dB S11 first.

walk3 runs at all five corners, as the locked rows `function` and
`phase_settling` require. Its largest step is 1.8 ps: against 1.2 ps at tt, with 12 ns dwells, it
moved the state errors by 0.22 deg and the settling by at most 0.02 ns, and
cut the CPU time from 15.4 to 10.3 minutes. Its dwells are then 8 ns: against
12 ns at tt they moved the state errors by at most 0.01 deg and neither edge's
settling, and cut the CPU time from 482 to 394 s. A state still moving at the
end of its dwell reads as never settled and fails the row. idle3 runs at tt,
where the static current is specified, and scan3 at tt, where the register
order is read.

The stage's crossings are in `doc/crossings.rst`. Two of them miss the
stage's own rows and stand in `signoff/pending`.

`doc/datasheet.rst` holds the 3-bit macro's pins, state table, every row
with its worst, typical and best, the curves of the eight states from 10 to
60 GHz, the trim procedure at three bits and the area.

## Generated files

The four networks in `circuits/apn_*.spice`, the stage's pair in
`circuits/apn180_*.spice` and the sensitivity tables `cistap/trim_table.csv`
and `cistap/trim_table_stage.csv` are generated and committed, and every bench
reads the committed copies. `make synth` and `make trim-table` rewrite them.
The 3-bit test die `tests/cases/touchstone/die3_unequal_s*.s2p` is solved with
both tables, so run `tests/cases/touchstone/make_cases.py` after a new table.
`make all`
builds fresh copies under `build/`, and sign-off requires each committed file
to equal its fresh copy, so change the synthesis, the passive models or a leaf
cell and then run `make synth trim-table` before you commit. Synthesis reads
the tap wire and coil defaults from `models/passives.spice`, so the absorbed
wire always matches the one the networks instantiate.

## Sign-off

`signoff run signoff/cistap.toml` runs every bench at every corner of the
specification on the extracted drawn cells and holds each figure to its
limit. `signoff/sp4t.toml`, `signoff/trim_bank.toml`,
`signoff/trim_bank_fine.toml`, `signoff/gate_driver.toml`,
`signoff/gate_driver_stage.toml` and `signoff/spdt.toml` hold each drawn cell
to DRC, LVS and its own row, and CI runs them alongside the main configuration. Rows that are not met
yet stand in `signoff/pending` with their reason, and CI prints that list.

Beside the transistor benches, the main configuration holds four commands.
`model` makes the block runs at its corner (the extracted SP4T alone, two
cap_cmim sizes and the bleed, each bank size at every code behind its tap
wire), prints the parameters, and runs the whole path on the Verilog-A model
(`models/*.va`, compiled by OpenVAF and loaded through osdi) and on the
transistors at 28 and 39 GHz for every state at codes 0, 4 and 7. The model
is never fitted to the whole circuit. `yield` trims 200 model dice at each
corner, seeded from sign-off's seed. `logic` runs the self-checking bench and
the reset test of `benches/logic/` in Icarus, and `flow` runs
`flow/config.mk` through the stock OpenROAD flow and reads its slack and
violations. The last two simulate no corner.

`signoff/cistap3.toml` holds the 3-bit rows (section 3-bit mode), and CI runs
it beside the 2-bit configuration. Its `model3` bench adds the extracted SPDT
to the block runs and compares the eight states on the model and on the
transistors at 28 and 39 GHz for codes 0, 4 and 7. It also keeps both sets of
code-4 S-parameters from 10 to 60 GHz, from which the datasheet's 3-bit curves
are drawn. `yield3` trims 200 model dice of the 3-bit macro at each corner
with the 3-bit solver. The model's switch arms share one set of equations
(`models/switch_arm.vams`) in `sp4t.va` and `spdt.va`, and the bank on each
network's tap is judged against what that network's synthesis absorbed.

Eight planted faults check that the checks bite, four in the 2-bit
configuration, three in the 3-bit one and one in the SPDT's. Each is a patch under `tests/faults/`
that sign-off applies to a copy of the project:

| fault | patch | must fail |
|---|---|---|
| one throw's series gate resistor shorted by its Metal1 pad | `sp4t_gate_resistor_shorted.patch` | LVS of `sp4t` |
| trim buses of states 1 and 2 swapped between the logic and the banks | `trim_buses_swapped.patch` | row `scan_word_order` |
| the fine bank's unit capacitor enlarged from 3.2 to 3.5 um in schematic and layout, without new synthesis | `fine_bank_unit_enlarged.patch` | row `bank_code4_error` (the model's bank parameter) |
| the decoder indexes sel with the inverted phase word | `decoder_index_inverted.patch` | row `logic_failures` |
| the stage's output SPDT takes the on and off drives of path 0 the wrong way round | `stage_spdt_drives_swapped.patch` | row `stage_return_loss` of `cistap3` |
| the 3-bit decode swaps the stage's two states (sel180[0] and sel180[1]) | `stage_states_swapped.patch` | row `logic_failures` of `cistap3` |
| the stage's two bank sizes placed on each other's network, without new synthesis | `stage_bank_sizes_swapped.patch` | row `bank_code4_error` of `cistap3` (the model3 bench's bank parameters) |
| a Metal1 strap joins the two series gate resistors of the SPDT's mirrored arms | `spdt_series_gates_joined.patch` | LVS of `spdt` |

The kit's KLayout deck, which signoff's drc runs, measures rules M1.e and Mn.e
(the wider space beside a wide line) from each metal to the wide part of that
metal, and reports no pair in which both lines are wide. For that case
`tests/test_wide_metal_space.py`, in `make test`, measures the space between
wide lines on Metal1 to Metal5 of every drawn cell. It also applies two
patches of its own to a copy, `sp4t_bleed_pad_at_ring.patch` and
`spdt_bleed_pad_at_ring.patch`, which draw the port pad at the bleed
resistor's end 0.2 um from the substrate ring's Metal1 against the 0.22 um of
rule M1.e, and must find each pad. Signoff's drc does not report those pads.

The crossings of the specification's ranges beyond the five corners are run
outside CI with `benches/crossings.py`, and `doc/crossings.rst` keeps each
run's command and figures.

## Documents

- `doc/datasheet.rst`: pins, operating conditions, characteristics, curves, the trim procedure step by step, compression and area, for the 2-bit and the 3-bit macro.
- `doc/design_review.rst`: findings of the review of the plan and what covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: runs at the crossings of process, passives, supply and temperature, and of the coil tolerances.
