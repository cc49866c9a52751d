# Timestep too small on the ring edges

## What we saw

The first whole-circuit runs stopped with "timestep too small, trouble with node vdd" after 2 to 12 us, as soon as both rings ran. The ring alone with its bias stopped the same way when the supply came through 2 ohm. The failure moved in time with every small change (tolerances, a decoupling capacitor on vdd, integration method), which is the mark of a numerical problem rather than a circuit one.

## Cause

Two things added up. The Schmitt trigger's inner nodes sp and sn had no capacitance, so its feedback snapped in femtoseconds. Once they had their 0.5 fF wire load, the ring alone ran, but the whole circuit still stopped. The rest comes from long time steps. Between edges the stage nodes ramp slowly and ngspice grows the step to 3 or 4 ns, and a step of that length that lands on a sharpener edge cannot be recovered at any smaller step with the kit's PSP models. With a 1 ns step limit every run went through, and the ring frequency changed by 0.13% between a 1 ns and a 0.5 ns limit, while runs with the default step were up to 1.6% off.

With the 1 ns limit a run at 0 C still stopped at 1.3 us, and the whole conversion stopped at 6.4 us. The first went through with ngspice's KLU solver and the second with SPARSE at a relative pivot threshold (pivrel) of 1e-2 instead of the default 1e-3, but each stopped again with the other setting (the 6-cycle ratio runs at -40 C with pivrel=1e-2, the conversion with KLU). So the rest is pivoting in a matrix whose conductances span from the MIM caps' 55 mOhm series resistors to nanoamp branches, and no one setting has carried every run yet.

## Fix

The Schmitt trigger's inner nodes carry wire loads in ring5, every bench that runs the rings sets a 1 ns step limit. The simulations run on KLU, except the conversion, which runs on SPARSE with pivrel=1e-2, and the start-up run with the rings held off, which runs on SPARSE because KLU takes ten times as long there. This is a workaround, not a cure, and a run that still stops fails its row. The cost is run time, about 16 s of CPU for each microsecond of the whole circuit. So the benches that need a settled ratio start from the operating point with en high, kick each ring with an .ic during that operating point, and measure over a few reference periods. The start-up bench holds the rings off, since it needs 150 us.

## Still open

In the first CI run with these settings, three of the nine fref runs (and the operating point of a fourth), nine of the thirty spread samples, some ratio runs of trim and supply at slow_cold and fast_hot, and the conversion at tt (after 81 us), slow_cold (after 30 us) and fast_hot (after 19 us) still stopped. Four of the failing decks (fref at fast_hot 27 and 125 C and slow_cold 27 C, and spread sample 3) went through with a 0.5 ns step limit in dev runs of the same decks, in 77 to 120 s each. That limit is the next step for the short benches. It would double the conversion's run time, so the conversion needs a cure rather than a smaller step.

