# Fentherm

Fentherm is a digital-output temperature sensor IP for IHP SG13G2. A subthreshold PTAT current generator of the Kimura type and a reference generator, which holds the 0.3 V bench reference across a resistor of the same rppd unit, each starve an identical five-stage ring oscillator. The PTAT ring runs at twice the PTAT current, so the frequency ratio is about 2 at 27 °C and proportional to absolute temperature, while the resistor's temperature coefficient and the slope factor cancel. A SystemVerilog controller counts PTAT ring cycles over 128 or 1024 reference cycles and raises data_valid. Firmware turns the count into degrees with a two-point trim at 0 and 100 °C. The supply is 1.08 to 1.32 V, the range is -40 to 125 °C, and every device is sg13_lv.

```
              bp,bpc (OTA tail, precharge)
        ┌────────────┐──────────┐
 en_a ─►│ ptat_core  │ iout 2×  │   ┌───────────┐ bp,bn ┌────────┐ clk_ptat
        │ Kimura pair├──────────┼──►│ ring_bias ├──────►│ ring5  ├─────────┐
        │ R_P units  │          │   └───────────┘       └────────┘         ▼
        └────────────┘          ▼                                 ┌─────────────┐
 vref 0.3 V ──────────►┌──────────────────────────┐               │fentherm_ctrl│─► count[11:0]
                       │ ref_gen: ota5t, MN1 into │               │  (d_cosim)  │─► data_valid
                       │ MP's diode, R_R, precharge               └─────────────┘
                       └────────────┬─────────────┘ iout 1×              ▲    ▲  clk, rst_n,
                                    │   ┌───────────┐ bp,bn ┌────────┐   │    │  en, win_sel
                                    └──►│ ring_bias ├──────►│ ring5  ├───┘ clk_ref
                                        └───────────┘       └────────┘
```

The reference generator departs from the plan's drive of the pass device. The OTA drives an NMOS common-source stage MN1 into a cascoded PMOS diode that the pass device MP mirrors, with the OTA's inputs swapped, because an OTA driving MP's gate directly cannot hold its output devices in saturation at both ss 1.08 V and ff 1.32 V (design review DR1 and DR16, doc/ref_gen.md). The rings are plain self-cascoded current-starved stages without the plan's sharpeners (DR6, doc/ring.md).

## Results

The PTAT core is drawn (layout/ptat_core.tcl), and every bench simulates its extracted netlist, capacitance only, with the drawn units merged into multiple devices. The other cells run as schematics with estimated wire loads. The rows model_agreement and trim_error_model come from the real-number model (rtl/fentherm_model.sv, doc/model.md), fitted from block runs of the same cells at tt. The flow rows come from the routed controller, timed with propagated clocks on the built clock tree (design review DR37). Every figure comes from `make test` in .ci/run on a clean clone of the commit "Model's three transistor runs at once, its ring runs back at the header's tolerance", which took 28.5 minutes on eight cores. Every figure but model_agreement equals that of the earlier CI run of the commit "Supply tests' headers carry the tolerance line that signoff writes", which the notes in doc/ name. Each figure is the worst over the corners tt, slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives) and the row's temperatures. doc/datasheet.md, with its error budget and plots, was written by `make datasheet` from the run folders of that CI run.

| row | limit | figure (tt, slow_cold, fast_hot) | status | bench |
|---|---|---|---|---|
| trim_error | within 3 C | 2.34, 5.14, 2.26 C | met at the tt (1.2 V) and fast_hot corners, missed at slow_cold and at tt with a 1.08 V supply | trim |
| supply_shift | at most 1.5 C | 2.02, 8.67, 5.67 C over five supplies at 27 C | not met | supply |
| supply_shift_extremes (own) | at most 1.5 C | 7.55, 6.97, 10.29 C, the larger of -40 and 125 C | not met | supply, in the same run as supply_shift |
| analog_power | at most 20 uW | 10.26 uW at tt, 27 C, 1.2 V | met | power |
| ref_frequency | 0.8 to 2.5 MHz | 1.24 to 1.60 MHz over the nine runs | met | fref |
| startup | at most 50 us | 12.21, 26.29, 9.09 us | met | startup |
| phase_margin | at least 55 deg | 83.3, 84.1, 82.5 deg | met | loop |
| conversion_typ | within 1 count | 0.074 counts at tt | met | conversion |
| conversion | within 1 count | 0.074, 0.452, 0.125 counts | met | conversion |
| spread (stretch) | within 8 C, three sigma | 86.6 C | not met | spread |
| ota_window (own) | at least 1 | 1.27, 1.30, 1.20 times 8 UT | met | window |
| ptat_margin (own) | at least 55 deg | 66.0, 71.0, 77.7 deg | met | ptat_loop |
| ring_curvature (own) | at most 0.4 C | 2.04, 5.02, 3.00 C | not met | ring_sweep |
| ring_supply (own) | at most 0.3% | 0.44, 3.19, 1.84% | not met | ring_sweep |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | met | logic |
| ref_frequency_passives (own, passives) | 0.8 to 2.5 MHz | 0.84 MHz at ff 1.32 V 125 C with wcs passives, 2.38 MHz at ss 1.08 V -40 C with bcs passives | met | fref |
| vrp (own, ptat_core) | 2.95 to 3.06 UT | 3.005, 2.971, 3.018 UT | met | ptat |
| vrp_mismatch (own, ptat_core, stretch) | at most 0.0063 | 0.0120 at tt | not met | ptat |
| model_agreement | within 1% | 0.44% at tt, model against transistors at -40, 27 and 125 C | met | model |
| trim_error_model (stretch) | within 1.5 C | 2.02 C at tt, model | not met | model |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0 markers, 9.835 ns, 0.109 ns, propagated clocks | met | flow |

The supply bench reads the trimmed reading at five supplies from 1.08 to 1.32 V at 27, -40 and 125 C. supply_shift takes the spread of the five readings at 27 C, and the own row supply_shift_extremes the larger of those at -40 and 125 C, where firmware derates (design review DR29 and DR35). With five supplies instead of two, supply_shift at tt is 2.02 C, where the two-supply form gave 0.65 C, because the reading bends over the supply range. The planted model fault (tests/faults/ring_bias_inputs_swapped.patch) has the two ring biases of netlist/fentherm_analog.spice take each other's generator output. Every block is unchanged, so the model's block runs fit the same parameters, and only its runs of the whole core see the slip. In the CI run above model_agreement failed at 909% under it, so the fault is caught. The planted logic fault fails logic_bench, and the planted start-up fault (tests/faults/no_startup.patch, in the schematic and the layout alike) fails startup. The planted layout fault (tests/faults/m5_source_open.patch, one M5 unit left off its source strap) fails LVS in the ptat_core configuration.

The whole conversion runs at every corner with the controller in d_cosim, and its count lies within 0.46 of 128 times the ratio measured on the ring outputs. It took 329, 281 and 377 s of CPU at tt, slow_cold and fast_hot in the CI run above, against the budget of 1200 s a corner (doc/simulation.md). What is left is the rings' accuracy. The rings are plain self-cascoded current-starved stages, whose switches take over at a gate voltage that moves with ln(I). The two rings run at currents about 2 to 1 apart, so that term bends the ratio with temperature and moves it with the supply, most of all at slow_cold, where vdd less the switch threshold is smallest (doc/ring.md, doc/failures/ring-fixed-delay.md). A stage with a sharpener met ring_curvature in the ring sweep at tt and slow_cold, but its ring_supply was no better and ngspice could not run the whole core with it, so the project keeps the plain stage, with eight attempts recorded. Rerun at slow_cold with half the step limit and a tenth of the tolerance, the trim, supply and ring figures moved by at most 0.06 C, and ring_supply by 0.016% (design review DR28, doc/simulation.md). The untrimmed spread under mismatch is ten times its stretch limit, and the rings' weak-inversion mirrors set most of it (doc/spread.md). signoff/pending lists every open row and part.

## Drawn PTAT core

| check | result |
|---|---|
| area | 27,317 um2, 139.6 by 195.6 um |
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 75 devices and 6 ports match |
| extracted wiring capacitance | 1,582 fF |
| ptat_core configuration | SIGNOFF PASS, its layout fault caught |

![ptat_core layout](doc/ptat_core_layout.png)

Each row's figure with the core as its schematic and as its extracted layout, on the same circuits. The schematic figures come from `signoff sim signoff/fentherm.toml trim supply power fref startup loop conversion window --schematic --corner tt,slow_cold,fast_hot`, `signoff sim signoff/fentherm.toml spread --schematic --corner tt` and `signoff sim signoff/ptat_core.toml ptat --schematic`, run on the circuits of the CI run above, and the extracted ones from that CI run. Since the core is drawn, its schematic carries no wire loads, and ngspice stopped with a timestep too small in four schematic runs, named in the table. The figures are per corner (tt, slow_cold, fast_hot).

| row | schematic | extracted |
|---|---|---|
| trim_error | 2.34, 5.13, 2.26 C | 2.34, 5.14, 2.26 C |
| supply_shift | 2.02, 8.67, 5.66 C | 2.02, 8.67, 5.67 C |
| supply_shift_extremes | 7.55, 6.97, 10.27 C | 7.55, 6.97, 10.29 C |
| analog_power | 10.26 uW | 10.26 uW |
| ref_frequency | 1.24 to 1.60 MHz | 1.24 to 1.60 MHz |
| startup | 12.90 us at tt, 16.41 us at slow_cold -40 C and 10.56 us at fast_hot -40 C, with both runs at 125 C stopped | 12.21, 26.29, 9.09 us |
| phase_margin | 83.3 deg, stopped at slow_cold, 82.5 deg | 83.3, 84.1, 82.5 deg |
| conversion | 0.084, 0.578 counts, stopped at fast_hot | 0.074, 0.452, 0.125 counts |
| spread (stretch) | 85.8 C | 86.6 C |
| ota_window | 1.27, 1.30, 1.20 | 1.27, 1.30, 1.20 |
| vrp | 3.005, 2.971, 3.018 UT | 3.005, 2.971, 3.018 UT |
| vrp_mismatch (stretch) | 0.0091 | 0.0120 |

The start-up at slow_cold is about 10 us slower on the extracted core, because its nets carry about 1.6 pF of wiring that the schematic leaves out. vrp_mismatch differs by the sampling error of thirty seeds, and with a hundred seeds it is 0.0090 extracted and 0.0102 on the schematic (doc/ptat_core.md). ptat_margin runs on a bench copy of the core that cannot be extracted and carries the extracted capacitance of each net as wire loads. ring_curvature and ring_supply feed the rings with ideal currents and do not use the core. doc/ptat_core.md describes the floorplan and the matching patterns.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | in | 0.3 V bench reference, high impedance |
| clk | in | interface clock, 50 MHz at most |
| rst_n | in | reset, asserted low |
| en | in | a rise starts a conversion, low powers the analog core down |
| win_sel | in | 0 for 128 and 1 for 1024 reference cycles, sampled when en rises |
| count[11:0] | out | PTAT cycles in the window, held while data_valid is high, 4095 for a failed conversion |
| data_valid | out | high from the end of a conversion until en falls |

The analog core fentherm_analog has the ports vdd, vss, vref, en (the controller's en_a), clk_ref and clk_ptat. doc/controller.md describes the controller's sequence and registers.

## Setting up

The project needs the IHP SG13G2 kit under $PDK_ROOT, the tools below on PATH, and PYTHON_EXE naming a Python with KLayout's module. Two commands build everything and run the tests:

```
make netlists cosim layout
make test
```

`make test` is the test command, and .ci/run runs `make datasheet` after it on the run folders that it leaves. It runs the measurement scripts' tcltest cases, then `signoff run` on each configuration in signoff/, then prints the open items in signoff/pending. The configurations are fentherm (every row of the specification and the project's own rows), ptat_core (the drawn PTAT core, kind analog) and passives (the reference frequency where the passives run against the transistors).

| target | what it does |
|---|---|
| `make typ` | the whole circuit at 27 °C with the 128-cycle window, printing the count and the frequency ratio among the conversion bench's figures |
| `make corners` | `signoff run` on each configuration, with the fixed-seed mismatch run of the PTAT core in ptat_core |
| `make layout` | draws ptat_core in Magic (build/layout/ptat_core.gds) and writes the netlist that the benches simulate, Magic's extraction with the drawn units merged |
| `make extract` | DRC, LVS, extraction and the core's own rows on the extracted netlist |
| `make layout_plot` | redraws doc/ptat_core_layout.png from the GDS |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make noise` | the noise estimate from .noise, outside CI (doc/noise.md) |
| `make resistors` | the trim residual with rsil, rppd and rhigh, outside CI (doc/resistors.md) |
| `make model` | the real-number model's bench at tt: block runs, fit, 1024-cycle conversions from -40 to 125 C and the agreement with the transistors (doc/model.md) |
| `make flow` | the controller through OpenROAD's stock flow on sg13g2_stdcell, timed at the slow and fast corners (doc/controller_flow.md) |
| `make flow_plot` | redraws doc/fentherm_ctrl_layout.png from the last `make flow` |
| `make datasheet` | writes doc/datasheet.md and its plots from the run folders that `make test` leaves in build/signoff |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with the kit's OSDI models | every bench |
| xschem | netlists of the leaf cells |
| Verilator | the controller as a d_cosim library for ngspice, and lint |
| Icarus Verilog | the controller's self-checking bench and reset test, and the model's conversion sweep |
| OpenROAD-flow-scripts under $FLOW_HOME, with OpenROAD and Yosys | the controller's stock flow on ihp-sg13g2 |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots |
| Yosys with read_slang | synthesis check of the controller |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| Magic and netgen | the PTAT core's layout, its extraction and LVS (through signoff) |
| KLayout's Python module | the EXTBlock layer that Magic leaves out of the GDS, and the layout plot |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: ptat_core, ota5t, ring_bias, ring5 |
| layout/ | the PTAT core's Magic script, its GDS fix-up, the unit merge and the layout plot |
| crossings/ | the configuration of the crossing corners, run outside CI |
| netlist/ | hand-written SPICE above them: ref_gen, fentherm_analog |
| benches/ | ngspice decks |
| scripts/ | Tcl measurement and command benches |
| rtl/, tb/ | controller, its d_cosim wrapper, the real-number model and their benches |
| flow/ | the controller's flow settings, constraints and timing script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest cases, their inputs and the planted faults |
| doc/ | block notes, the design review table, the simulation cost and the notes on design failures |

## Checks not done

These checks are not done yet, or not done here. The open rows and parts are also in signoff/pending, which `make test` prints.

| check | why |
|---|---|
| LU.b and the wide-metal spacing rules of the kit | The specification asks for an own script measuring these two rules. signoff's drc runs the kit's own deck, which holds exactly these rules, on the drawn PTAT core with no violation, so the project writes no second copy of that check. |
| layout of ref_gen, ring_bias, ring5 and ota5t | Only the PTAT core is drawn. The other cells run as schematics with estimated wire loads. |
| the PTAT loop's margin on the extracted core | ptat_loop opens the loop inside a bench copy of the cell, which cannot be extracted. The copy carries the extracted netlist's capacitance on each net as wire loads. |
| the model's error after trim within 1.5 C (stretch) | missed at tt, from the rings' curvature (doc/model.md) |
| the model at slow_cold and fast_hot | the specification judges the model at tt alone, and its bench has not been run at the other corners |
| the PTAT loop's margin at ff 1.08 V 125 C with bcs passives | the ptat_loop bench gives no margin there, because the loop's DC gain of 13 dB is under the bench's 20 dB (doc/crossings.md) |
| noise in the conversion | ngspice's devices are silent in transient, so the reading's noise is an estimate from .noise (doc/noise.md) |
| supply shift and spread with rsil and rhigh | the resistor study compared the trim residual only (doc/resistors.md) |
| OTA tail cascode | it sits at the edge of triode, and no size fixes it without closing the OTA window (doc/ref_gen.md) |
