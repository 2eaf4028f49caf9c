# GANTA

GANTA is a self-calibrating transadmittance channel filter for the baseband of a low-IF receiver on IHP SG13G2. One voltage goes in at a high-impedance input, and low-pass, band-pass, high-pass and notch currents come out at high-impedance outputs. The filter is a three-conveyor, two-capacitor universal biquad of multiple-output current-controlled conveyors ("SIMO Transadmittance Mode Active-C Universal Filter", section 2, equations 1 to 3). Its pole frequency f0 is 5 MHz.

Rx of the conveyors follows no simple law over the corners, so it is not set by formula. After reset, a successive-approximation loop sets the conveyors' common bias and the width of their inputs until a replica conveyor's Rx equals a switched-capacitor resistor clocked at 10 MHz. f0 then follows the clock and a capacitor ratio.

```
          VIN ──► ┌────────────────────── biquad ───────────────────────┐ ──► LP  BP  HP  NOTCH
                  │ cc1   cc2+gbuf   cc3+gbuf    C1    C2 with its lead R │     (current outputs)
                  └──────────────▲──────────────────────────────────────┘
                                 │ ib1 ib2 ib3, sega
 IREF ──► bias_dac (7 bit, half unit, level shifters) ──► ibr, sega ──► ccr+gbuf ──► S
            ▲ code[6:0] half seg                            ▲ VCMD      X ◄─ Csw, Cavg │
            │                                    vref: VCM, VCMD                 sc_res
        sar_cal (SystemVerilog, 1.2 V) ◄── comparator (held S against held VCMD)
            ▲ CLK RST_N                     ▲ hold, strobe ◄── sc_res phases ◄── CLK, ph_en
```

## Results

Every figure below comes from the schematic, with every analog block as transistors and sar_cal acting through d_cosim, in one run of `signoff run signoff/ganta.toml` on the tree of commit cca7079. Later commits changed comments, documents and a retry of a stalled transient with trapezoidal integration, and no circuit. The bench and corner of each figure are given. signoff/pending lists every row that is not met, with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| f0 after calibration (MHz) | 4.85 to 5.15 | 5.023 | 4.927 | 5.129 | 4.687 (missed) | system |
| Q | 0.636 to 0.778 | 0.711 | 0.711 | 0.679 | 0.769 | system |
| response error (%) | 15 | 11.5 | 14.6 | 10.8 | 21.1 (missed) | system |
| calibration (cycles) | 64 | 57 | 58 | 57 | 57 | system |
| seg, code chosen | | 0, 93 | 1, 76 | 0, 88 | 0, 1 | system |
| f0 before calibration (MHz), not bound | | 4.59 | 3.46 | 4.77 | 6.33 | system |
| power (mW) | 6 | 3.56 | | | | system |
| LP THD, 200 mV at 500 kHz (%) | 1 | 1.26 (missed) | 1.21 (missed) | 2.43 (missed) | 3.84 (missed) | thd |
| input noise, 10 kHz to 5 MHz (uVrms), from .noise | 120 | 177.9 (missed) | | | | noise |
| least ground-buffer phase margin (deg) | 45 | 51.7 | 61.6 | 53.0 | 55.1 | stability |
| least saturation margin in cc1, cc2, ccr at VIN = VCM +- 0.2 V (mV) | 0 | -192 (missed) | -320 (missed) | -212 (missed) | -300 (missed) | headroom |
| replica output resistance (Mohm) | 12 | 7.5 (missed) | | | 5.4 (missed) | replica |
| DAC span, code 127 over code 0 | 2.5 | 2.505 | 2.502 | | | bias_dac_sweep |

The 16-sample mismatch run at tt gave f0 from 4.71 to 5.17 MHz in the 14 samples that finished in that run. Samples 1 and 7 stalled in gear integration. Run again with the trapezoidal retry that the bench now has, they gave 4.869 and 5.022 MHz (same seeds, same tree, run by hand through benches/system.py).


## Blocks

| cell | function |
|---|---|
| cc_core | two-slice class-AB translinear input (M1 to M4), seg steering, cascode bias, well junctions |
| cc1, cc2, cc3 | biquad conveyors: cc_core with cascoded output mirrors |
| ccr | replica of cc2's input, one cascoded quarter output into S |
| gbuf | ground buffer for X: error amplifier around a class-AB follower, with a sense input |
| biquad | cc1 to cc3, two gbuf, C1, C2 and the lead resistor in series with C2 |
| bias_dac | (84 + code + half/2) units of 0.1 uA from IREF, four cascoded copies, level shifters |
| lshift | 1.2 V to VDDA level shifter |
| vref | VCM = VDDA/2 and VCMD = VCM + VDDA/22 from one rppd divider, cap_cmim filtered |
| sc_res | Csw and Cavg, non-overlapping phases, hold and strobe, S tied to X while ph_en is low |
| comparator | matched track-and-holds, preamp, strobed latch, output latch on VDDD |
| ganta | analog top; sar_cal (rtl/sar_cal.sv) closes the loop from cmp to code, seg, half and ph_en |

Every cell is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device. Benches are in benches/. The whole-circuit benches (system, thd, noise, stability, headroom, replica) run sar_cal inside the ngspice transient through d_cosim and Icarus, then measure at the seg and code that it chose. Their measurement code is benches/measure.py, tested in tests/test_measure.py.

## Use

Two commands do all the set-up, from a clone on a machine with the EDA tools, the IHP SG13G2 PDK under $PDK_ROOT and the sign-off command:

| command | what it does |
|---|---|
| `make` | builds sar_cal for d_cosim and runs the whole circuit at tt, calibrating and then filtering; prints f0, Q, seg, code and cal_cycles among its figures |
| `make check` | runs the measurement tests, then `signoff run` on every configuration in signoff/ |

The project needs the sign-off command `signoff`, which judges every row of the specification at the four corners (tt, ss_hot, ss_cold, ff_cold) and over a 16-sample mismatch run. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet is listed, with its reason, in signoff/pending, which CI prints.

Python scripts use numpy and scipy. ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog and the sign-off command come with the machine's EDA image. .ci/run installs the rest and checks that each tool is there.

## Documents

| document | contents |
|---|---|
| doc/design_review.rst | the review's findings, their fixes and the benches that cover them |
| doc/r2_isolated_nmos.rst | one isolated hv NMOS drawn and extracted |
| doc/failures/ | a note for each design failure met so far, with its cause and fix |
