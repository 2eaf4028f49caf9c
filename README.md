# GANTA

GANTA is a self-calibrating transadmittance channel filter for the baseband of a low-IF receiver on IHP SG13G2. One voltage goes in at a high-impedance input, and low-pass, band-pass, high-pass and notch currents come out at high-impedance outputs. The filter is a three-conveyor, two-capacitor universal biquad of multiple-output current-controlled conveyors ("SIMO Transadmittance Mode Active-C Universal Filter", section 2, equations 1 to 3). Its pole frequency f0 is 5 MHz.

Rx of the conveyors follows no simple law over the corners, so it is not set by formula. After reset, a successive-approximation loop sets the conveyors' common bias and the width of their inputs until a replica conveyor's Rx equals a switched-capacitor resistor clocked at 10 MHz. f0 then follows the clock and a capacitor ratio at the temperature of the calibration.

```
          VIN ──► ┌────────────────────── biquad ───────────────────────┐ ──► LP  BP  HP  NOTCH
                  │ biquad_core (drawn): cc1 cc2 cc3 C1 C2   gbuf x2, x3  │     (current outputs)
                  └──────────────▲──────────────────────────────────────┘
                                 │ ib1 ib2 ib3, sega
 IREF ──► bias_dac (7 bit, half unit, level shifters) ──► ibr, sega ──► ccr+gbuf ──► S
            ▲ code[6:0] half seg                            ▲ VCMD      X ◄─ Csw, Cavg │
            │                                    vref: VCM, VCMD                 sc_res
        sar_cal (SystemVerilog, 1.2 V) ◄── comparator (held top against held VCMD)
            ▲ CLK RST_N                     ▲ hold, strobe ◄── sc_res phases ◄── CLK, ph_en
```

## Results

Each figure below comes from `signoff run signoff/ganta.toml` and `signoff run signoff/ganta_core.toml`, run by `make check` on the tree of commit da2af7c (reports and each bench's log under build/signoff); doc/datasheet.rst holds every row of both at every corner with its source, written by `make datasheet` from the same runs. cc1's HD2 and HD3 come from the cc1_thd bench on the tree of commit 1a67876, whose cc1 is that of da2af7c. The cells are simulated as schematics, with sar_cal's routed netlist acting through d_cosim, except the drawn leaf (cc1 to cc3, C1, C2), which every whole-circuit bench, the stability bench and the model bench simulate from its extracted netlist. Figures marked "schematic core" probe a device inside the leaf and come from a deck of the system bench that includes the leaf's schematic instead. The CI run of the whole configuration makes the same figures again; signoff/pending lists every row that is not met, with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench, netlist |
|---|---|---|---|---|---|---|
| f0 after calibration (MHz) | 4.85 to 5.15 | 4.557 (missed) | 4.740 (missed) | 4.582 (missed) | 4.632 (missed) | system, extracted core |
| Q | 0.636 to 0.778 | 0.741 | 0.715 | 0.729 | 0.714 | system, extracted core |
| response error (%) | 15 | 23.1 (missed) | 17.6 (missed) | 20.8 (missed) | 17.7 (missed) | system, extracted core |
| calibration (cycles) | 64 | 57 | 58 | 57 | 57 | system |
| seg, code chosen (codes from the nearer end) | at least 10 | 1, 25 (25) | 1, 105 (22) | 1, 23 (23) | 0, 30 (30) | system |
| replica residual, mean(Vd) - Vd(hold) (mV) | 0.4 | 1.34 (missed) | 1.22 (missed) | 1.13 (missed) | 0.08 | system |
| replica Rx at the chosen code (ohm) | not bound | 3457 | 3143 | 3133 | 3851 | system |
| LP at 30 MHz (dB), ideal two-pole -31.1 | not bound | -28.1 | -27.8 | -28.3 | -27.9 | system, extracted core |
| power (mW) | 6 at tt | 5.28 | 7.57 | 4.58 | 6.23 | system |
| LP THD, 200 mV at 500 kHz (%) | 1 | 0.49 | 0.69 | 0.61 | 0.22 | thd, extracted core |
| input noise, 10 kHz to 5 MHz (uVrms), from .noise | 120 | 118.1 | | | | noise, extracted core |
| least ground-buffer phase margin (deg) | 45 | 47.6 | 49.0 | 48.3 | 47.6 | stability, extracted core |
| least saturation margin in cc1, cc2, ccr at VIN = VCM +- 0.2 V (mV) | 0 | 77.0 | 10.9 | 19.5 | 78.1 | system, schematic core |
| replica output resistance (Mohm) | 12 | 6477 | 3346 | 6166 | 3447 | system |
| core q at a fixed bias | 0.636 to 0.778 | 0.698 | 0.676 | 0.686 | 0.711 | core, extracted leaf |
| non-cmim share of n1 and n2, mean, larger seg (%) | 3.5 | 5.58 (missed) | 5.18 (missed) | 5.07 (missed) | 6.06 (missed) | core, extracted leaf |
| f0 step between seg 0 and seg 1 (%) | 0.2 | 0.210 (missed) | 0.199 | 0.187 | 0.234 (missed) | core, extracted leaf |
| cc1 X current HD2 / HD3 (%), X held at VCM | 1 | 0.10 / 0.37 | 0.49 / 0.16 | 0.30 / 0.52 | 0.06 / 0.10 | cc1_thd |
| model's calibrated f0 against the transistors' (%) | -2 to 2 | -0.19 | 0.03 | -0.15 | -0.17 | model, extracted core |
| sar_cal's bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic, RTL in Icarus, no corner |
| flow: DRC and antenna violations, setup and hold slack (ns) | 0, at least 0 | 0, 17.67, 0.121 | | | | flow, slow and fast Liberty corners |

The system bench at tt also prints the leaf's wiring capacitance (2620 fF, extracted), M2's and M4's overdrive at the calibrated point (261 and 206 mV, schematic core) and the least overdrive of the input pair at the peaks (11.7 mV at tt, -3.2 mV at ss_cold, listed in signoff/pending). The block benches (comparator_ramp, bias_dac_sweep, lshift, vref) meet each of their rows at the four corners. The 16-sample mismatch run of f0 at tt in the same signoff run gave a mean of 4.542 MHz with sigma 2.23 %, lowest 4.383 MHz (sample 5), all 16 samples below 4.70 MHz, every sample at seg 1 (missed, R25 and R31). The four planted faults were caught: the swapped comparator (code_margin), the DAC's copy for ib2 at half width (model_f0), the dropped rounding step in sar_cal (logic_bench) and the two layout faults of signoff/ganta_core.toml. That signoff run took 34 min 33 s for signoff/ganta.toml on 8 cores (the specification's rows 1496 s, the faults 576 s) and 1 min 31 s for signoff/ganta_core.toml, 155 CPU minutes in all; a run on the tree of commit bf35f45 earlier that day took 24 min 27 s for signoff/ganta.toml (the specification's rows 940 s), though its comparator fault stopped early at ff_cold (note on the operating point of the whole circuit), so the machine's load moves the time by several minutes and the 30-minute aim is not held with a margin. The clean-clone CI run prints its own times. The runs at the crossings of the ranges are recorded in their own document (Documents, below).

## Blocks

| cell | function |
|---|---|
| cc_core | two-slice class-AB translinear input (M1 to M4), seg switched on the gates of the second half units, cascode bias; its copies carry 1.75 times the DAC current |
| cc1, cc2, cc3 | biquad conveyors: cc_core with flipped-follower mirror inputs and cascoded copies |
| biquad_core | the drawn leaf: cc1 to cc3, C1 (5 units of 1.11 pF) and C2 (12 units), with x2, x3 and the isolation rings (iso) as ports |
| biquad | biquad_core, two gbuf, and the junctions of the core's source-tied wells at their drawn sizes |
| ccr | replica of cc2's input stage and mirror inputs, two cc_core cells in parallel on two DAC units, one regulated-cascode one-eighth output into S, its well junctions |
| gbuf | ground buffer for X: error amplifier (two conveyor units a side, for its noise) around a class-AB follower, with a sense input |
| bias_dac | (84 + code + half/2) units of IREF/100, five cascoded copies (two on ibr, one for each replica cell), level shifters |
| lshift | 1.2 V to VDDA level shifter |
| vref | VCM = VDDA/2 and VCMD = VCM + VDDA/22 from one rppd divider, cap_cmim filtered |
| sc_res | Csw and Cavg, non-overlapping phases, hold, and the strobe from phase 2 after the non-overlap delay; S tied to X and the comparator at rest while ph_en is low |
| comparator | complementary track-and-holds on top and VCMD, preamp, strobed latch, output latch on VDDD, held low while en is low |
| ganta | analog top; sar_cal closes the loop from cmp to code, seg, half and ph_en |
| sar_cal | rtl/sar_cal.sv, synthesisable SystemVerilog on sg13g2_stdcell at 1.2 V: seg trial, seven bits from the top, each judged half a step up, DONE and ph_en low at the end |

Every cell is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device. Benches are in benches/. The whole-circuit benches (system, thd, noise) run sar_cal inside the ngspice transient through d_cosim and Icarus, then measure at the seg and code that it chose; stability is an AC run at the ends of both seg ranges. Each of them, and the stability bench, simulates the drawn leaf from its extracted netlist, with the fingers of each device joined into one instance (benches/netlist.py). Figures that probe a device inside the leaf (headroom, overdrive) come from its schematic and say so. The measurement code is benches/measure.py, tested in tests/.

The leaf is written by layout/biquad_core.py (doc/layout.rst).

model/ganta.va is a Verilog-A model of the biquad and its calibrated bias, compiled by OpenVAF; the model bench (benches/model.py) fits its law from block simulations at each corner (model/fit.py) and compares its f0 with the extracted core's at the model's own code (doc/model.rst). tb/ holds the self-checking SystemVerilog bench of sar_cal around a model of the loop and its reset test, run in Icarus (logic bench). flow/ runs sar_cal through the kit's stock OpenROAD flow (flow bench), and `make gates` builds the routed netlist for d_cosim, which the calibrating benches run, after checking it against the RTL.

## Use

Two commands do all the set-up, from a clone on a machine with the EDA tools, the IHP SG13G2 PDK under $PDK_ROOT and the sign-off command:

| command | what it does |
|---|---|
| `make` | builds sar_cal for d_cosim and runs the whole circuit at tt, calibrating and then filtering; prints f0, Q, seg, code and cal_cycles among its figures |
| `make check` | runs the tests, draws the core, runs the kit's KLayout LVS on it as the isolbox stand-in, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the core into build/gds/biquad_core.gds and writes layout/biquad_core_wells.sp |
| `make core-ac` | runs the biquad_ac deck, the biquad alone at the bias that a probe conveyor's Rx sets (CORNER=tt, SAMPLES=0 by default), outside CI |
| `make crossings` | runs the block benches and the system bench once at the crossings of the specification's ranges (benches/crossings.toml) |
| `make gates` | runs sar_cal through the OpenROAD flow and builds its routed netlist for d_cosim with the kit's cell models, checked against the RTL |
| `make flow` | the OpenROAD flow alone, with its timing at the slow and fast corners |
| `make model-f0`, `make model-thd` | the model's records outside CI: f0 after calibration against temperature and supply, and LP THD against amplitude and frequency (doc/model.rst) |
| `make datasheet` | the datasheet's table and plots from the sign-off runs that `make check` leaves in build/signoff and from the THD record |

The project needs the sign-off command `signoff`, which judges every row of the specification at the four corners (tt, ss_hot, ss_cold, ff_cold) and over a 16-sample mismatch run. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet is listed, with its reason, in signoff/pending, which CI prints.

Python scripts use numpy, scipy, matplotlib and the klayout module. ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sign-off command come with the machine's EDA image. .ci/run installs the rest and checks that each tool is there.

## Documents

| document | contents |
|---|---|
| doc/datasheet.rst | the reference manual: pins, operation, every row at every corner with its source, and the main curves |
| doc/model.rst | the Verilog-A model, its fit and its records |
| doc/design_review.rst | the review's findings, their fixes and the benches that cover them |
| doc/r2_isolated_nmos.rst | one isolated hv NMOS drawn and extracted |
| doc/layout.rst | the drawn core, its wells, rings and rule figures |
| doc/crossings.rst | the runs at the crossings of the specification's ranges |
| doc/failures/ | a note for each design failure met so far, with its cause and fix |
