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

## Results

Every figure below comes from the schematic netlists with estimated wire loads, none from an extracted layout or the model, which are not built yet. The figures come from `make test` in .ci/run on a clean clone of the commit "KLU for the ratio runs, SPARSE with pivrel 1e-2 for the conversion". Later commits change only documents, the pending list and the start-up script's handling of a current that never starts. Each figure is the worst over the corners tt, slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives) and the row's temperatures, unless the table names a corner.

| row | limit | figure | status | bench |
|---|---|---|---|---|
| trim_error | within 3 C | 1.99 C at tt (worst at -40 C); no figure at slow_cold and fast_hot | met at tt, not measured at the other corners | trim |
| supply_shift | at most 1.5 C | 3.82 C at tt (ratio 2.0332 at 1.08 V, 2.0548 at 1.32 V); no figure at slow_cold and fast_hot | not met | supply |
| analog_power | at most 20 uW | 10.8 uW at tt, 27 C, 1.2 V | met | power |
| ref_frequency | 0.8 to 2.5 MHz | 1.25 to 1.62 MHz in the five runs that finish; four of nine give no figure | not measured at slow_cold -40 and 27 C, fast_hot 27 and 125 C | fref |
| startup | at most 50 us | 6.9 to 15.0 us, worst at slow_cold -40 C | met at every corner | startup |
| phase_margin | at least 55 deg | 82.5 to 117.9 deg, worst at fast_hot | met at every corner | loop |
| conversion_typ | within 1 count | no figure; the run stops at 81 us | not measured | conversion |
| conversion | within 1 count | no figure; the runs stop at 81, 30 and 19 us | not measured | conversion |
| spread (stretch) | within 8 C, three sigma | 16 of 30 samples finish, with errors from -70 to +12 C about the design line | not measured | spread |
| ota_window (own) | at least 1 | 1.20 to 1.30 times 8 UT, worst at fast_hot | met at every corner | window |
| ring_curvature (own) | at most 0.4 C | 2.13 C at tt, 2.07 C at slow_cold; no figure at fast_hot | not met | ring_sweep |
| logic_bench | 0 failures | 0 | met | logic |
| logic_reset | 0 unknown outputs | 0 | met | logic |
| model_agreement, trim_error_model | 1%, 1.5 C | the model is not built yet | not measured | model |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | the flow is not built yet | not measured | flow |

The rows that are not met, and why, are in signoff/pending. Two problems stand out. First, the kit's models stop now and then with "timestep too small" once the rings run, even with a 1 ns step limit, so the whole-circuit conversion gives no count yet and several corner runs give no figure (doc/failures/ring-timestep.md). Second, the first-cut rings carry a fixed stage delay of about 42 ns (delta of 6 to 7%), which bends the ratio and moves it with the supply, so supply_shift and ring_curvature are not met (doc/failures/ring-fixed-delay.md). V(R_P) is 3.0 UT in the kit's models rather than ln 16, so the PTAT ring runs at 0.9 uA and the ratio at 27 C is about 2.05 (doc/ptat_core.md).

The tt operating figures from the block benches at tt (`signoff sim signoff/fentherm.toml BENCH --corner tt`, schematic) are these:

| figure | value |
|---|---|
| PTAT current in R_P at 27 C | 0.448 uA |
| M5 Vds at 125 C | 0.304 V |
| reference generator loop gain, unity gain, phase margin | 43.9 dB, 87.8 kHz, 83.3 deg |
| OTA output margin, worst of -40 and 125 C at 1.08 and 1.32 V | 1.27 times 8 UT |
| reference frequency at -40, 27, 125 C | 1.463, 1.408, 1.362 MHz |
| analog power at 1.2 V | 10.8 uW |
| start-up, en to both currents within 1%, at -40 and 125 C | 11.4 and 10.0 us |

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

The project needs the IHP SG13G2 kit under $PDK_ROOT and the tools below on PATH. Two commands build everything and run the tests:

```
make netlists cosim
make test
```

`make test` is the test command. It runs the measurement scripts' tcltest cases, then `signoff run` on each configuration in signoff/, then prints the open items in signoff/pending. `make typ` runs the whole circuit at 27 °C with the 128-cycle window and prints the count and the frequency ratio. At present that run stops with "timestep too small" at 81 us, before data_valid, so it prints no count (signoff/pending). `make corners` runs `signoff run` on each configuration.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with the kit's OSDI models | every bench |
| xschem | netlists of the leaf cells |
| Verilator | the controller as a d_cosim library for ngspice, and lint |
| Icarus Verilog | the controller's self-checking bench and reset test |
| Yosys with read_slang | synthesis check of the controller |
| tclsh 8.6 with tcltest | measurement scripts and their tests |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: ptat_core, ota5t, ring_bias, ring5 |
| netlist/ | hand-written SPICE above them: ref_gen, fentherm_analog |
| benches/ | ngspice decks |
| scripts/ | Tcl measurement and command benches |
| rtl/, tb/ | controller, its d_cosim wrapper and its benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest cases, their inputs and the planted faults |
| doc/ | block notes, the design review table and the notes on design failures |

## Checks not done

These checks are not done yet, or not done here. The open rows and parts are also in signoff/pending, which `make test` prints.

| check | why |
|---|---|
| LU.b and the wide-metal spacing rules of the kit | The specification asks for an own script measuring these two rules. signoff's drc runs the kit's own deck, which holds exactly these rules, so the project writes no second copy of that check. No block is drawn yet, so neither has run. |
| layout, DRC, LVS and the extracted rerun of ptat_core | ptat_core is not drawn yet. Every figure here comes from the schematic with estimated wire loads. |
| real-number model, its agreement and its trimmed error | not built yet |
| controller through the stock OpenROAD flow | not built yet |
| datasheet | not built yet |
| residual study of rsil, rppd and rhigh | only rppd has been run |
| each block's shortest bench at the crossings of the ranges | not run yet |
| noise | ngspice's devices are silent in transient, and no .noise estimate has been made yet |
| ring kickback in the start-up run | The start-up bench holds the rings off, because running rings need a 1 ns step limit and 150 us of them would take most of an hour. Their bias inputs still load ring_bias. |
