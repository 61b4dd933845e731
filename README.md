# CISTAP

CISTAP is a 2-bit, 45-degree switched-type phase shifter hard macro on IHP SG13G2
for 24.25 to 43.5 GHz, with production trim. It supplies the two fine bits of
the phase control in the element channel of a 5G phased-array transceiver.
Four linear-phase 4th-order all-pass networks sit in parallel between two SP4T
switches, so the signal passes two switches and one network in every state.
Each network carries a 3-bit capacitor bank for trim, and control logic on the
1.08 to 1.32 V supply decodes the phase word and holds the trim codes. The RF
path is passive and draws no static current.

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
 rf_in ---- sp4t_in ==line== apn_p90 (+trim_bank) ==line== sp4t_out ---- rf_out
                    ==line== apn_p45 (+trim_bank) ==line==
                    ==line== apn_0   (+trim_bank) ==line==
                    ==line== apn_m45 (+trim_bank) ==line==
```

| phase[1:0] | network | relative phase |
|---|---|---|
| 0 | apn_p90 (+90 deg offset) | 0 deg (reference) |
| 1 | apn_p45 (+45 deg) | +45 deg |
| 2 | apn_0 (0 deg) | +90 deg |
| 3 | apn_m45 (-45 deg) | +135 deg |

## Results

RESULTS_TABLE

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys and
Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest. The sign-off
command `signoff` is a tool this project needs: only a run whose last line says
SIGNOFF PASS is signed off.

Run the main job, the S-parameters of all four states at one corner:

    make sparams CORNER=tt

Pass the tests:

    make test

`CORNER` takes a corner of `signoff/corners.limits.toml` (tt, ss_hot, ss_cold,
ff_hot, ff_cold), and `TEMP` moves its temperature, for example
`make sparams CORNER=ss_hot TEMP=-40`.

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
lands in trim3[2] and the twelfth in trim0[0]. `make trim-table` remakes the
sensitivity table `cistap/trim_table.csv` at the typical corner.

## Sign-off

`signoff run signoff/cistap.toml` runs every bench at every corner of the
specification and holds each figure to its limit. Rows that are not met yet
stand in `signoff/pending` with their reason, and CI prints that list.

## Documents

- `doc/design_review.rst`: findings of the review of the plan and what covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
