Design review
=============

Five reviews found the cases below. Two readings of the plan against the specification and the kit's models gave DR1 to DR13 and DR14 to DR16, and the review of the first circuit gave DR17 to DR25. DR26 to DR31 come from a reading of the proposed self-cascoded, sharpened ring stage before it was built, by a reviewer who had only the specification, the plan and the proposal. The built stage later dropped the sharpeners, and each row says how it applies. DR32 to DR41 come from the review of the whole built circuit at commit 386dfba. It read the cells, netlists, benches, scripts, flow and documents, ran short ngspice runs of ring copies at ss 1.08 V with wcs passives, and checked the reading trimmed at 0 and 100 C at 1.2 V at other temperatures and supplies. Those runs were made outside the project, so the covering benches must reproduce their figures.

The table keeps each finding with its failing case, its severity, what we changed and the bench or run that covers it. "Not built yet" means the part that the fix belongs to is on the pending list. "Open" means the fix or its covering run at every corner is still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - A five-transistor OTA cannot hold the pass gate one MP Vsg below vdd with 8 UT on its output devices at ff 1.32 V 125 C and ss 1.08 V 125 C together.
     - high
     - The OTA now drives a degenerated NMOS common-source stage into a PMOS diode that MP mirrors, so its output sits one NMOS Vgs above vss. The operating point at ss and ff, 1.08 and 1.32 V, -40 and 125 C was run first.
     - window bench (own row ota_window), supply_shift, phase_margin
   * - DR2
     - One ring bias fed from gate voltages cannot copy both generators, and the reference ring would run above 7 MHz.
     - high
     - Blocks pass currents. Each generator ends in its own cascoded output, and ring_bias takes a current.
     - ref_frequency at every corner; startup prints both final currents
   * - DR3
     - MP's Vsd moves 240 mV with vdd while its copy's does not, a 0.48% shift.
     - high
     - MP, MPD and MO share one cascode bias.
     - supply_shift at every corner
   * - DR4
     - With the start-up branch dead both currents stay at zero and read as settled.
     - high
     - startup gives no settling time unless each final current is within 10% of its design value. A current that ends away from it is charged the whole run after enable, which fails the row. A flat zero trace is a tcltest case that must fail, and a planted fault cuts the start-up branch.
     - startup row; tests/measure.test settle-flat-zero; fault no_startup
   * - DR5
     - The OTA would slew the pass gate for 40 to 60 us.
     - high
     - A one-shot precharges the OTA output from a replica of MN1 at enable.
     - startup at -40 and 125 C at every corner
   * - DR6
     - A starved stage's switch takes over at a gate voltage that moves with ln(I).
     - high
     - The first cut drove every switch through a sharpener. The present ring drops it, because a sharpened ring stopped ngspice with a timestep too small at fast_hot and cost three times the Newton iterations (doc/failures/ring-fixed-delay.md). The ln(I) term is therefore in the ring again and is what ring_curvature and ring_supply measure.
     - own rows ring_curvature and ring_supply (ring_sweep bench); the model bench's ring sweep at -40, 40 and 125 C, whose ln(I) term is in the model (doc/model.md); doc/ring.md
   * - DR7
     - The PTAT voltage is UT ln K, not n UT ln K, with bulks on vss.
     - medium
     - R_P is 5 units (175 kohm) and R_R/R_P is 21/5.
     - trim prints vrp_ut at 27 C, and the PTAT core's own row vrp holds it
   * - DR8
     - M5 and the mirror leave saturation when hot.
     - high
     - Cascode biases from weak-inversion devices keep 8 UT.
     - trim_error; trim prints m5_vds_v at 125 C
   * - DR9
     - The OTA input stack leaves 40 mV at ss 1.08 V -40 C.
     - medium
     - Input pair sized for a low Vsg with the cascoded 0.2 uA tail; the window bench prints the tail margin.
     - window bench; startup at slow_cold
   * - DR10
     - The error budget's terms add to 2.0 C.
     - medium
     - Budgets are linear sums with a 1.8 C target.
     - doc/datasheet.md, section Error budget (make datasheet)
   * - DR11
     - A stopped ring leaves data_valid low forever, or reads -273 C.
     - medium
     - Watchdog of 2^17 clk cycles and a count floor of half the window give 4095.
     - logic bench
   * - DR12
     - A stale done ends the next conversion at once.
     - medium
     - The done synchroniser is cleared while the analog is off and only its rise is taken.
     - logic bench, en pulsed at each edge around done
   * - DR13
     - At a ratio of 1 the count step is 2.3 C.
     - medium
     - The PTAT ring runs at twice the PTAT current, and the count is 12 bits.
     - conversion prints count and ratio; logic bench checks saturation
   * - DR14
     - A fixed sharpener delay d bends the ratio as r(1+delta)/(1+delta r), about -1.75 C at -40 C for delta of 5%.
     - high
     - The claim that the delay is harmless was dropped. The first-cut ring's delay of about 42 ns came mostly from the copy error of its current sources, whose drain voltage followed the stage node. The present ring holds every source under a self cascode and the bias diodes are replicas of the stage's current path. The ring sweep fits delta at each temperature and the own rows hold the result.
     - own row ring_curvature (ring_sweep bench), trim_error; doc/ring.md
   * - DR15
     - The conversion bench compares the count with the ratio over the same window, so a window that opens before the rings settle goes unseen.
     - high
     - The bench compares the count with 128 times the ratio over the last 32 reference cycles of the window, from interpolated edges.
     - conversion rows; tests/measure.test ratio cases
   * - DR16
     - The PMOS follower fallback for DR1 cannot close the OTA output window either.
     - high
     - The NMOS common-source drive of DR1 replaces it.
     - window bench
   * - DR17
     - ring_bias's NMOS copy carries 14 to 18% more than its diode, because the self-cascode drains sit at different voltages with a short cascode.
     - high
     - Each diode in ring_bias is a replica of the stage's current path (switch, self cascode, source), and the PMOS sources are self-cascoded too.
     - ring_sweep own rows
   * - DR18
     - The loop bench at slow_cold took its AC from a failed operating point.
     - high
     - The loop bench takes its operating point from a 100 us transient, checks that it has settled and prints no margin under 30 dB of DC loop gain.
     - phase_margin at every corner; doc/failures/loop-operating-point.md
   * - DR19
     - The PTAT core's own loop had no stability bench, and the inner loop through MU had a gain above 1.
     - high
     - ptat_loop cuts the loop at MA's gate in a bench copy of the core written by the same device table. MU's share was reduced so the inner gain stays under 1.
     - own row ptat_margin at every corner; doc/failures/ptat-inner-loop.md
   * - DR20
     - Off devices on ring_bias's iin leaked 5.4% of the reference current at ff 125 C.
     - high
     - No off device sits on iin. The replica switches open the diode branches, and bn and bp are pulled off through two long devices in series.
     - trim_error at fast_hot; ring_sweep at fast_hot
   * - DR21
     - The start-up rule accepted a drifting current and a fitted design value, and the planted fault was only caught cold.
     - medium
     - The design value comes from the core's equations within 3%, the band is around the mean of the last 10 us with the drift printed, st must be low at the end, and the rings run during start-up. The fault is still caught cold only, because the core starts by leakage hot.
     - startup at every corner; fault no_startup
   * - DR22
     - vloop, an ideal source, sat inside ref_gen.
     - medium
     - ref_gen instantiates ref_gen_loop with fb and vr joined. Only the loop bench separates them.
     - loop bench
   * - DR23
     - The logic bench never changed win_sel in a conversion nor reset inside the window, and a missing synchroniser passed.
     - medium
     - Bench cases for both, for en held through reset and for the long-window floor, and a check after synthesis that window and done each reach one flop of their new domain.
     - logic_bench; make lint
   * - DR24
     - Only measure.tcl had tests.
     - medium
     - Every measurement script has tcltest cases on small written logs, with garbled and truncated inputs that must fail.
     - make unit in CI
   * - DR25
     - The whole conversion cost 18 to 40 s of CPU a simulated microsecond and still stopped with a timestep too small.
     - high
     - Lean plain stages, a 5 ns step limit instead of 1 ns, 64 settling cycles, a run that stops at data_valid, and the trapezoidal rule at reltol 1e-3 for the conversion. The cost is printed by the conversion bench and recorded in doc/simulation.md, and every corner is now inside 20 minutes of CPU.
     - conversion at every corner
   * - DR26
     - When hot, bn falls so low that the replica diode's self cascode has about 50 mV across it while the stage's cascodes are saturated, so the copy gain drifts from 1.064 to 1.093 over temperature at ff and the rings alone leave -1.35 C at tt 125 C.
     - high
     - Long sources and replica diodes (NMOS 0.5/8 under a 2/1 cascode, PMOS 0.5/4 under 2/1) were tried and made the rings worse at every corner, because their gate drive eats the stack's headroom at 1.08 V. The ring went back to the shorter sizes and the finding stays open (doc/failures/ring-fixed-delay.md, attempt 5).
     - ring_curvature at every corner (open)
   * - DR27
     - The reference ring can exceed 2.5 MHz at 1.08 V, -40 C with bcs passives, which no CI corner covers.
     - high
     - The crossings run found 2.68 MHz there at ss and 0.93 MHz at ff 1.32 V 125 C with wcs passives, a span that fits the row but sits high. The stage load went from 35 to 40 fF, which centres the range at 0.84 to 2.38 MHz, and the case is kept as a row at both passive crossings.
     - own configuration signoff/passives.toml (row ref_frequency_passives); make crossings (doc/crossings.md)
   * - DR28
     - At a relative tolerance of 1e-4 a ring's period carries a few tenths of a percent of numerical error, which is about 1 C after trim.
     - high
     - `make numerics` reruns trim, supply and ring_sweep at slow_cold with half the step limit and a tenth of the tolerance. At the former settings supply_shift moved 0.45 C and ring_supply 0.06%, so the ratio runs of trim and supply now run with the trapezoidal rule at 1e-5 and ring_sweep with gear at 1e-6, all at a 5 ns step limit, and every figure then moved by at most 0.06 C, and ring_supply by 0.016% (doc/simulation.md). The conversion compares the count with the ratio of the same run, so its tolerance does not enter its row.
     - make numerics; trim, supply and ring_sweep
   * - DR29
     - The ratio's shift over the supply is not monotonic, so the two end points alone understate it.
     - medium
     - The supply bench reads the trimmed reading at five supplies from 1.08 to 1.32 V and takes the largest minus the smallest. ring_sweep still takes 1.08 and 1.32 V only.
     - supply_shift and supply_shift_extremes at every corner (open); ring_supply (open)
   * - DR30
     - The sharpeners draw about 0.2 uA each, 20 times the plan's 10 nA.
     - medium
     - The sharpeners were dropped with the plain stage (DR6). The output inverter on x5 is long for the same reason.
     - analog_power
   * - DR31
     - The hold and pull-off devices leak 6 to 18 nA each at ff 125 C, not under 1 nA.
     - low
     - The hold devices and the stacked pull-offs are 4 um long.
     - ring_sweep and trim at fast_hot
   * - DR32
     - At ss 1.08 V the plain stage changes regime inside the range. At -40 C the next stage's two switch trip points add to more than vdd and leave a dead zone with a positive fixed delay (delta of +0.77% at 0.4 uA), and at 27 C they overlap (delta of -1.4%). The change of sign makes ring_curvature 5.1 C, and an effective swing of about 0.86 V makes ring_supply 3.1%, which is the 9.15 C of supply_shift.
     - high
     - Open. Three sharpened stages were built and swept (doc/failures/ring-fixed-delay.md, attempts 6 to 8). The first met ring_curvature at tt and slow_cold (0.18 and 0.26 C) but left ring_supply at 1.08 and 1.74%, since the sharpener's own delay moves with vdd. They stopped the whole core's runs with a timestep too small on vdd and cost about twice the plain stage's time, which breaks the conversion's budget of 20 minutes of CPU a corner, so the project keeps the plain stage, now drawn as its own leaf (cells/ring_stage.sch). ring_curvature and ring_supply stay on the pending list with their figures.
     - ring_curvature and ring_supply at every corner, ring_sweep bench (open)
   * - DR33
     - With a sharpener the rings still add +1.8 C at ss -40 C, and +1.97 C with ideal bn and bp, because the stage current over iin moves with the current. The sources sit at an inversion coefficient of 1 to 3, and the replica drain sits at 0.34 V while the stage drain ramps over 0.54 to 1.08 V under short self cascodes.
     - high
     - ring_sweep prints the stage current over iin at 0.4 and 1.06 uA, at -40 and 125 C, from bench copies of one stage's NMOS and PMOS paths with the node held at 0.75 and 0.25 of vdd. The plain stage copies 1 to 11% high, and the error falls by 1.5 to 4 points from 0.4 to 1.06 uA (doc/ring.md). The longer self cascodes and stronger sources came with the sharpened stage of attempt 6 and left with it, so the copy itself is open.
     - the copy ratio printed by ring_sweep; ring_curvature at every corner (open)
   * - DR34
     - ring_sweep feeds iin from an ideal current source, which drives iin to 4.81 V at tt while en is low. That is the likely cause of the timestep too small that stopped the sharpened ring.
     - high
     - ring_sweep feeds iin through a bench copy of the generators' cascoded PMOS output from vdd and prints the highest v(iin), which is the supply of its 1.32 V runs, 1.321 V at tt. A run that still stops short is repeated once at a lower gmin, and a second stop fails the bench. With the plain stage no run stopped at any corner.
     - ring_sweep at every corner
   * - DR35
     - Trimmed at 0 and 100 C at 1.2 V, the reading at tt 125 C moves 7.1 C from 1.08 to 1.32 V, against 0.65 C at 27 C. The supply row at 27 C alone hides the supply shift near thermal shutdown, where firmware derates.
     - high
     - The supply bench reads the trimmed reading at five supplies from 1.08 to 1.32 V at 27, -40 and 125 C. The own row supply_shift_extremes holds the larger shift at -40 and 125 C to the specification's 1.5 C. ring_sweep gives the rings' own shift from 1.08 to 1.32 V at -40 and 125 C beside the one at 27 C, so their share can be told from the generators' (doc/ring.md). In the CI run of the commit "Supply tests' headers carry the tolerance line that signoff writes" supply_shift_extremes is 7.55, 6.97 and 10.29 C at tt, slow_cold and fast_hot, and the rings alone move 2.12% and 2.77% from 1.08 to 1.32 V at 125 C at tt and fast_hot, which is most of it.
     - supply_shift and supply_shift_extremes at every corner, supply bench; ring_sweep (both rows open)
   * - DR36
     - At ff 1.08 V 125 C with bcs passives the PTAT loop's DC gain is 13 dB, with MD in deep triode and n4 at 92 mV. The core current is 0.7% above its design value there, about 2.8 C at 125 C after trim, and no trim run covers that crossing.
     - medium
     - A higher q cannot work at 1.08 V, since the R_P branch below bp has no room for it. The gain was lost in the loop amplifier, where MDA copied 12% less than MD. MU and MUA now carry eight and seven copies of MBP, MD and MDA are two 4/6 um units each, and CC is 12 by 12 um. At that crossing the DC loop gain is 29.9 dB and the margin 78.9 deg, and the trim bench there gives 2.45 C, against 3 C (doc/crossings.md, doc/ptat_core.md).
     - ptat_loop at the crossings, trim at fast_hot_low (doc/crossings.md); ptat_margin at every corner
   * - DR37
     - The controller was timed with ideal clocks. flow/sta.tcl set a variable that the SDC never read, and no set_propagated_clock followed the built tree.
     - high
     - flow/post_cts.tcl and flow/sta.tcl propagate the clocks after reading the SDC, and a timing report that shows an ideal clock, or no propagated clock, stops the flow bench. With propagated clocks the slacks are 9.835 ns for setup and 0.109 ns for hold, from make flow (doc/controller_flow.md).
     - flow_setup and flow_hold
   * - DR38
     - make lint, with Verilator -Wall, the latch check and the crossing check after synthesis, never ran in CI, though the SDC's asynchronous clock groups rely on the crossing check.
     - medium
     - make logic runs make lint first and stops when it fails, so the logic bench fails with it.
     - logic_bench
   * - DR39
     - The model held the reference copy gain and R_R's unit count at design values while its own block run measured them, so the planted R_R fault was caught only because the model ignored its block run.
     - medium
     - Every model parameter comes from the block runs at the same corner. The planted model fault is now a wrong connection between blocks that block runs cannot see, the two ring biases of netlist/fentherm_analog.spice taking each other's generator output. In the CI run of the commit "Model's three transistor runs at once, its ring runs back at the header's tolerance" it failed model_agreement at 909%, with the model at 0.44% on the circuits as designed.
     - model_agreement with its fault ring_bias_inputs_swapped
   * - DR40
     - Several documents made claims that no run bore out. doc/model.md gave about 0.9 C at -40 C where its own ratios give 0.6 C, doc/controller.md reported mutant counts with no committed patch or run and called the reset test "ever X or Z", doc/datasheet.md named no run, doc/crossings.md and doc/spread.md named "the commit that brought this note" after later edits, the generated symbols in cells/ did not say so, scripts/flow.tcl and doc/controller_flow.md named a temporary folder of the machine, and this table said two readings and listed four.
     - low
     - Each statement is to be made true. The README's flow figures are now the run with propagated clocks, doc/controller.md drops the mutant counts and lists the reset test's checkpoints, scripts/schematic.tcl writes a generated note into each symbol (ptat_core and ptat_core_loop written again), scripts/flow.tcl and .ci/run name no folder of the machine, and this table counts its reviews. ring5 and ring_bias carry the note too. doc/model.md gives the figures of its own run, doc/datasheet.md names the commit of the CI run it comes from, and doc/crossings.md and doc/spread.md name the circuits and the run of their figures.
     - read at the next review
   * - DR41
     - spread (stretch, 8 C) cannot be met through the rings alone. Without them the PTAT core and ref_gen already give 3.2 and 3.6 C at one sigma, about 14.5 C at three, and the rings' weak-inversion sources give 5.8% of ratio sigma.
     - medium
     - Open. The ring sources were to go into strong inversion with the sharpened stage (DR33), which the project could not keep (DR32). spread runs in every CI run and spread_share outside it, since no row uses it. The rings still set most of the spread, 5.55% of ratio sigma against 1.14% and 1.21% for the PTAT core and the reference generator (doc/spread.md).
     - spread (stretch) and spread_share (open)
