# PTAT core stuck with y4 at the rail under mismatch

## What we saw

The first run of the spread_share bench on the drawn core (`SHARE_BLOCKS=ptat_core signoff sim signoff/fentherm.toml spread_share --corner tt --samples 30`, mismatch in ptat_core alone) gave two samples of thirty, seeds 7 and 19, with a ratio of 2.055 where the others lay between 2.29 and 2.39. In both, y4 sat at 1.09 V in place of about 0.65 V, n4 at 0.17 V and V(R_P) at 2.67 UT. The same state came back from a start-up transient with en rising after 2 us, so it is a second operating point and not an artefact of the bench's operating point. With mm_ok=0 on MD and MDA alone, seed 7 settled normally.

## Cause

The loop around M4 relies on MU's six copies of MBP against MD, which mirrors MUA's five copies plus MA's current. If MA turns off, n4 still sees one copy more pulling it up, and that is what brings the loop back. MD and MDA were 4/1 um in weak inversion, where a threshold mismatch of 2.8 mV between them (one sigma for the pair) copies with an error of about 8%. An error of 20% cancels the spare copy, and the core then rests with MA off, y4 near vdd and the M4 branch short of the mirror's current.

## Fix

MD and MDA are now two units of 4/4 um each, 32 um2 a side against 4 um2, which brings the copy error to about 3% at one sigma, so the spare copy stands about seven sigma away. W/L went from 4 to 2, which lifts a a little above n4. Two 4/2 um units, or two or four 4/1 um units, cut the loop gain at fast_hot below the ptat_loop bench's 20 dB, since MD sits in triode there (18.8 dB with two 4/2 units, and no unity-gain crossing at all with the 4/1 units). With two 4/4 um units the ptat_loop bench gave margins of 60.2, 65.3 and 73.0 deg and DC loop gains of 63.6, 73.5 and 32.7 dB at tt, slow_cold and fast_hot, and an inner loop gain of 0.57, 0.75 and -0.03 (`signoff sim signoff/fentherm.toml ptat_loop --corner tt,slow_cold,fast_hot`, bench copy with the drawn core's wiring).

With the fix, `signoff sim signoff/fentherm.toml spread_share --corner tt --samples 30` gave ratios from 2.282 to 2.396 with mismatch in ptat_core alone, the same thirty seeds, and no sample in the stuck state. Thirty samples cannot show a failure rate much under a few percent, so the seven-sigma figure above rests on the kit's mismatch coefficients, not on the run.
