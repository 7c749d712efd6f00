# Power bench: deck out of step with the top level

## Symptom
The first power run on the merged circuits stopped in its start deck with "Too few parameters for subcircuit type pll" (hand run of `benches/power/run tt`, schematic). The power bench had been written against the top level before the sampler's code buses grew from 11 to 13 bits for the master copies d1m and d2m.

## Cause
The power bench carried its own copy of the loop bench's deck template, with its own instance of the top level, and its own copies of the deck filling, the power-up retries and the initial-voltage merge. The loop bench's template had been updated with the new ports, and the copy had not.

## Fix
Both benches now fill one template, benches/loop/deck.sp.in, through one library, benches/lib/loop.sh, and share benches/loop/initial.awk. The template takes the top level (@PLL@), the counter's reset source (@RESET@) and extra saves (@SAVE@) as placeholders, so the power bench passes its ammeter-split top level and its early reset. The loop bench's generated decks were compared line by line with those of the run before the change and differ in comments and one blank line alone. The power run then gave 17.89 mW at tt (hand run, schematic), as CI's run did.
