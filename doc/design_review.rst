Design review
=============

Two readings of the plan against the specification and the kit's models found the cases below. The table keeps each finding with its failing case, its severity, what we changed and the bench or run that covers it. DR1 to DR13 come from the first review and DR14 to DR16 from the second. "Not built yet" means the part that the fix belongs to is on the pending list.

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
     - Sharpened switch drive in every stage, and a ring current sweep at -40 and 125 C.
     - trim_error; doc/ring.md
   * - DR7
     - The PTAT voltage is UT ln K, not n UT ln K, with bulks on vss.
     - medium
     - R_P is 5 units (175 kohm) and R_R/R_P is 21/5.
     - trim prints ptat_current_ua at 27 C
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
     - datasheet (not built yet)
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
     - The claim that the delay is harmless was dropped, and the sharpener is sized for a lag under 1 ns. The ring current sweep shows the case holds with a different cause. The fixed delay of the first-cut ring is about 42 ns, delta 6 to 7%, and it comes from the source devices' channel and internal-node charge, not from the sharpener. Still open.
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
