# Untrimmed spread under mismatch

The stretch row spread reads the temperature at 27 C from one sample's frequency ratio through a fixed conversion line, before any trim, and asks for the error to stay within 8 C at three sigma over thirty fixed-seed mismatch samples. At 300 K the ratio is proportional to absolute temperature, so 1% of ratio reads as 3 C, and the whole sensor may spread by about 0.9% of its ratio at one sigma. The two-point trim removes the offset and gain of each part, so the binding row trim_error does not see this spread. It matters for a part that is read before it is trimmed.

## Where the spread comes from

The command bench spread_share (scripts/spread_share.tcl) runs the spread deck three times a sample, each time with the kit's mismatch left on in one block alone. It copies the netlists with mm_ok=0 on every kit device outside that block, which is the kit's own switch for its mismatch draws. The blocks' shares add in quadrature to the whole.

| mismatch in | sigma of the ratio | share of the ratio | as reading, one sigma |
|---|---|---|---|
| ptat_core | 0.0266 | 1.14% | 3.4 C |
| ref_gen with ota5t | 0.0282 | 1.21% | 3.6 C |
| both ring_bias cells and both rings | 0.130 | 5.55% | 16.6 C |
| the three together, in quadrature | 0.136 | 5.8% | 17.4 C |

The figures come from `signoff sim signoff/fentherm.toml spread_share --corner tt --samples 30 -j 5`, seeds 1 to 30, with the extracted PTAT core, on the circuits of the commit "Ring sweep at gear 1e-6, its refined run at 1e-7", where the ring stage is its own leaf cell and its devices keep their mismatch in the rings' share. The reading column takes 1% of ratio as 3 C, and the shares are the sigma over the mean of each block's thirty ratios, 2.340, 2.336 and 2.347. For comparison, the spread bench itself, with mismatch everywhere at once, gave a ratio sigma of 0.148 about a mean of 2.362 in the CI run of .ci/run on a clean clone of the commit "Supply tests' headers carry the tolerance line that signoff writes".

## Why the rings dominate

Each ring's stage currents are copies of its input current through weak-inversion mirrors. ring_bias's NMOS diode MND feeds every stage's NMOS source MNS and, through MNC, the PMOS diode MPD that feeds every MPS. These devices are 2/2 um (NMOS) and 2/1 um (PMOS) at about 0.4 to 0.9 uA, where a threshold mismatch copies with an error of sigma(Vt) gm/I. The kit gives sigma(Vt) of 3.9 mV um over the root of the gate area for the NMOS and 2.2 mV um for the PMOS, so MND carries about 2 mV and copies with about 4% error. A stage's own error averages over the five stages, but MND's enters every pull-down and, through MNC and MPD, every pull-up, so it counts in full. Adding the terms gives about 4.5% a ring and 6.4% for the ratio of two independent rings, close to the 5.55% that the bench finds.

In the PTAT core, most of the share is M4's threshold mismatch. It moves V(R_P) by sigma(Vt)/n, about 0.7 mV against 78 mV, while the sixteen M5 units average theirs down by four. The core's own configuration (signoff/ptat_core.toml, row vrp_mismatch) measures it as about 0.9% of V(R_P) at one sigma. In the reference generator, the mirror from MP to its output copy MO and the OTA's offset against the 0.3 V reference share most of it.

## What would close it

The rings would need their sources in strong inversion with about ten times the gate area, so that each copy errs by a few tenths of a percent. We tried NMOS sources of 2/16 um and PMOS of 2/8 um in ring5 and ring_bias, with the self cascodes unchanged. The reference ring then ran at 2.61 to 2.82 MHz at slow_cold, above the frequency row, and each fref run took two to four times the CPU (`signoff sim signoff/fentherm.toml fref --corner slow_cold,fast_hot` on that device table, not kept in the project). The larger gate drive also takes headroom from the stage stack at 1.08 V, as attempt 5 in doc/failures/ring-fixed-delay.md found. The core would need M4 and each M5 unit four times larger to halve its share.

## How the figure is formed

scripts/spread.tcl reads each sample through the design line, the ratio that the design currents give at a fixed V(R_P) of 3.006 UT. signoff judges the row on the mean plus or minus three sigma, so the line's offset from the real typical ratio counts as well. In the CI run named above the mean error was +25.5 C and the sigma 20.4 C, so the figure was 86.6 C, of which 61.1 C is the three sigma about the mean.
