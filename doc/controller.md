# Controller

fentherm_ctrl runs one temperature conversion at a time. It powers the analog core up, lets the reference ring count out a fixed window, counts PTAT ring cycles inside that window and hands the count to the clk domain as held data. It works in three clock domains. clk is the interface clock from the bench (50 MHz at most), and clk_ref and clk_ptat come from the two rings, which are asynchronous to clk and to each other. The RTL is rtl/fentherm_ctrl.sv, and rtl/fentherm_cosim.sv wraps it for ngspice.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | interface clock, 50 MHz at most |
| rst_n | in | 1 | reset, asserted low asynchronously and released in step with each domain's clock |
| en | in | 1 | a rise starts a conversion, and low powers the analog down and clears data_valid |
| win_sel | in | 1 | window length, 0 for 128 and 1 for 1024 reference cycles, sampled when en rises |
| clk_ref | in | 1 | reference ring output |
| clk_ptat | in | 1 | PTAT ring output |
| en_a | out | 1 | analog enable |
| count | out | 12 | PTAT cycles in the window, held while data_valid is high, and 4095 for a failed conversion |
| data_valid | out | 1 | high from the end of a conversion until en falls |

en and win_sel are sampled on the rising edge of clk, so they must be driven in step with clk. Every output comes straight from a flop in the clk domain.

## Registers

| register | domain | width | purpose |
|---|---|---|---|
| reset_sync | clk | 2 | reset synchroniser for the clk domain |
| state | clk | 2 | conversion sequence (idle, convert, finish, valid) |
| en_last | clk | 1 | previous en, to find its rise (leaves reset high) |
| en_a | clk | 1 | analog enable, also the asynchronous reset of both ring domains |
| win_long | clk | 1 | win_sel taken at the start of the conversion |
| watchdog | clk | 17 | clk cycles since the start of the conversion |
| done_sync | clk | 3 | two-flop synchroniser for done and one flop to find its rise |
| count | clk | 12 | held result |
| data_valid | clk | 1 | result flag |
| ref_reset_sync | clk_ref | 2 | reset synchroniser for the reference domain |
| ref_cycles | clk_ref | 11 | reference cycles since the domain left reset |
| window | clk_ref | 1 | counting window |
| done | clk_ref | 1 | end of conversion |
| ptat_reset_sync | clk_ptat | 2 | reset synchroniser for the PTAT domain |
| window_sync | clk_ptat | 2 | two-flop synchroniser for window |
| ptat_count | clk_ptat | 12 | saturating PTAT cycle counter |

Every register has an asynchronous reset. The clk domain is cleared by rst_n. The ring domains are cleared whenever en_a is low, and because rst_n clears en_a, a reset reaches them too. Each domain leaves reset two of its own clock cycles after the reset is released.

## Operation

A conversion starts on the first clk edge at which en is high after being low. The controller raises en_a and stores win_sel. Once the reference ring runs, its domain leaves reset after two cycles and then counts 64 settling cycles. That is about 36 µs at the fastest reference ring of the last CI run (1.77 MHz, fref at slow_cold 27 C) and 25.6 µs at the specification's upper limit of 2.5 MHz. The start-up bench measures at most 17.95 µs from enable to settled currents (slow_cold -40 C), so the window opens after twice the start-up time on every measured ring, and after 1.4 times it at the 2.5 MHz limit. It then holds window high for 128 or 1024 reference cycles. The PTAT domain takes window through two flops and counts its own cycles while the synchronised window is high. Both edges of the window see the same synchroniser delay, so the count lies within one of the frequency ratio times the window length. For example, a ratio of 2.037 over 128 cycles gives 260 or 261.

Eight reference cycles after the window closes, the reference domain raises done. By then the PTAT counter has been still for several of its own cycles, since its synchroniser needs only two. done crosses into clk through two flops, and on the rise the controller loads ptat_count into count. On the next clk edge it raises data_valid and drops en_a, which powers the analog down and clears both ring domains. From the rise of done, data_valid follows on the fourth clk edge. count and data_valid then hold until en falls, and data_valid drops on the first clk edge that sees en low.

| window | reference cycles from en_a to done | time at 1.4 MHz | time at 0.8 MHz |
|---|---|---|---|
| 128 | 202 | 144 µs | 253 µs |
| 1024 | 1098 | 784 µs | 1.37 ms |

We load count one clk cycle before en_a falls. If both happened on the same edge, the load would race the asynchronous reset of ptat_count that the fall of en_a starts.

## Special cases

If rst_n is asserted during a conversion, en_a, data_valid and count clear at once, the rings stop and both ring domains clear. en_last leaves reset high, so an en that is still high when rst_n is released is not a rise and starts nothing. The controller stays idle until en falls and rises again, and that conversion runs its full sequence.

If en falls during a conversion, en_a drops on the next clk edge and no result is given. A new rise of en starts a fresh conversion. The done synchroniser is cleared while en_a is low and the controller only takes a rise of its output, so a done that was still in the synchroniser when en fell cannot end the next conversion early.

A stopped ring gives count 4095, which reads as hot, so firmware derates the regulators. If the reference ring stops, done never comes and the watchdog ends the conversion after 2^17 clk cycles (2.6 ms at 50 MHz, longer than the slowest real conversion of 1.37 ms). If the PTAT ring stops, or runs so slowly that the count falls below half the window (64 or 512), the count is replaced by 4095. The PTAT counter saturates at 4095 instead of wrapping. At a ratio of 3 the long window reaches about 3100, so saturation only marks a fault.

## Clock domain crossings

| signal | from | to | how |
|---|---|---|---|
| window | clk_ref | clk_ptat | two-flop synchroniser |
| done | clk_ref | clk | two-flop synchroniser, cleared while en_a is low |
| ptat_count | clk_ptat | clk | static for eight reference cycles before it is read |
| win_long | clk | clk_ref | static from two reference cycles before the domain leaves reset |
| en_a | clk | clk_ref, clk_ptat | asynchronous reset, released through each domain's synchroniser |

For timing, the three clocks belong in separate asynchronous groups.

make lint checks the two synchronisers in the synthesised netlist. Yosys writes the netlist as BLIF, and rtl/crossings.tcl follows each net through combinational logic to the flops that it reaches. window must reach exactly one flop clocked by clk_ptat, window_sync[0], with nothing in between, and that flop must reach only window_sync[1]. done must reach exactly one flop clocked by clk, done_sync[0], and that flop must reach only done_sync[1]. The done synchroniser's clear puts a gate in front of both flops, so those two are not required to be driven directly. A missing net, an unknown cell or an unreadable netlist fails the check. Its own cases are in tests/crossings.test.

## Co-simulation wrapper

Verilator reorders ports in the header that ngspice's vlnggen script reads, so fentherm_cosim has exactly one input vector and one output vector. d_cosim maps its first listed node to the most significant bit, so the nodes are listed in the order below.

| d_cosim input | bit | signal |
|---|---|---|
| 0 | inputs[5] | clk |
| 1 | inputs[4] | rst_n |
| 2 | inputs[3] | en |
| 3 | inputs[2] | win_sel |
| 4 | inputs[1] | clk_ref |
| 5 | inputs[0] | clk_ptat |

| d_cosim output | bit | signal |
|---|---|---|
| 0 | outputs[13] | en_a |
| 1 | outputs[12] | data_valid |
| 2 to 13 | outputs[11:0] | count[11] down to count[0] |

In a deck the instance sits between an adc_bridge and a dac_bridge. XSPICE bridges and d_cosim default to 1 ns delays and edges, so we set them in the models:

```
abridge_in [clk rst_n en win_sel clk_ref clk_ptat] [d_clk d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat] bridge_in
acontroller [d_clk d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat]
+ [d_en_a d_data_valid d_count11 ... d_count0] controller
.model controller d_cosim(simulation = "build/cosim/fentherm_cosim.so" delay = 100p)
```

## Build and verification

| target | what it does |
|---|---|
| make lint | Verilator lint with -Wall on both modules, Yosys synthesis with a check for latches and combinational loops, then the crossing check on the synthesised netlist |
| make logic | runs make lint and stops if it fails, then builds and runs both Icarus benches and prints `failures = N` and `reset_unknowns = N` |
| make cosim | builds build/cosim/fentherm_cosim.so through vlnggen |
| make cosim-smoke | runs tests/cosim/cosim_smoke.sp from the repository root and prints the count |

vlnggen names its library after a .v source and writes `.so` for a .sv file, so the rule renames it. It compiles with -fpic and Verilator's -Os. The rule clears compiler flags from the environment and stops if -march=native shows up in the build log.

The logic bench tb/fentherm_ctrl_tb.sv drives the controller with ring clocks of picosecond-exact period that start when en_a rises and stop when it falls. It records every ring edge of the running conversion and predicts the count exactly. The count must equal the number of PTAT rising edges after the reference edge that raises window (the 66th after en_a rises) up to and including the edge that drops it, with the floor and saturation applied. As a check on the bench itself, that number must lie within one of the ratio times the window. The bench runs both windows at ratios 1.4, 2.0, 2.037, 2.9 and 3.0 with the reference at 0.8, 1.4 and 2.5 MHz. It times done in reference cycles and data_valid in clk cycles, checks en_a and the hold of count and data_valid until en falls, and covers the cases below.

| case | expected |
|---|---|
| ratio 3.9, long window | 3994 |
| ratio 4.5, long window | 4095 (saturated) |
| 64 and 63 PTAT edges in the short window | 64, then 4095 |
| 513, 512 and 511 PTAT edges in the long window | 513, 512, then 4095 |
| win_sel inverted right after the clk edge that starts the conversion, and inside the window, in both directions | the count of the window sampled at the start |
| each ring stopped | 4095, by the floor or by the watchdog |
| en dropped in the middle of a conversion | no result, then a full conversion |
| rst_n asserted inside each window with en held high | outputs and ring domains clear, nothing starts while en stays high, then a full conversion |
| rst_n released with en held high while idle | nothing starts while en stays high, then a full conversion |
| a one-cycle en pulse at each clk edge from two before to four after done reaches the first synchroniser flop | a full conversion after the pulse |

The same bench also runs both windows on the real-number model of the analog core (rtl/fentherm_model.sv, doc/model.md) at -40, 27 and 125 °C, with the model's default parameters, the fit at tt. Its rings start with en_a, settle and stop, and the count must again equal the PTAT edges in the window and lie within one of the model's settled ratio times the window.

The reset test tb/fentherm_reset_tb.sv samples the 14 output bits, en_a, data_valid and count, at 25 checkpoints. reset_unknowns is the number of those bits that were X or Z at one or more checkpoints. A bit that goes unknown and recovers between two checkpoints is not seen.

| phase | checkpoints |
|---|---|
| rst_n low, no clock, inputs at 0 | one, after 100 ns |
| rst_n low, no clock, inputs at X | one, after 100 ns |
| rst_n low, all three clocks running, en and win_sel at X | one, after 1 µs |
| rst_n low, en and win_sel at 0 | one, after 200 ns |
| rst_n released on a falling clk edge | 1 ns after each of the next 16 rising clk edges |
| rst_n low for one clk cycle | one, 3 ns after it falls |
| rst_n released again | 1 ns after each of the next 4 rising clk edges |

| run | result |
|---|---|
| make logic | lint clean, failures = 0, reset_unknowns = 0, 5.9 s |
| make lint | clean, both crossings found with one flop each, 0.5 s |
| make cosim | 6.9 s |
| make cosim-smoke | count = 261, expected 260.736, 1.5 s |

The logic bench cannot catch a missing window synchroniser. The synchroniser moves both edges of the window by two PTAT edges, so a bench with ideal clocks gets the same count without it. The crossing check in make lint stops it, because window must reach window_sync[0] and no other flop, and make logic runs make lint first.
