# INL bench: why a DC sweep of the codes is slow, and the staircase that replaced it

The inl bench reads the whole circuit at every code from 8 to 247 in one transient, a staircase of codes in ascending order, and compares two of its codes with operating points of the same run.

## Cause: every DC point is a cold start
The first inl bench swept the code with `.dc`, and every point needed dynamic gmin stepping, about 1.7 s each.
We traced it to two things (mismatch sample 1 of tt, codes 8 to 40, schematic netlists).

- signoff starts ngspice in HSPICE compatibility mode (`ngbehavior=hsa`). In that mode a DC sweep does not start a point from the previous point's solution. It runs the whole operating-point ladder from junction initial guesses at every point. A sweep of a source tied to nothing, so that every point is the same circuit, stepped gmin at every point, and the same sweep in KiCad mode at most once. KiCad mode draws the mismatch differently, so it cannot be used.
- With the warm start forced (an XSPICE event instance anywhere in the circuit sends the sweep through the event-driven path, which tries Newton from the previous point first), Newton still failed from the neighbouring code's solution at every code change with the default 50 iterations, and at most of them with 300.

We tested the candidate causes one at a time, on warm-started sweeps of codes 8 to 16:

| Change | Result |
|---|---|
| GMIN 1e-12 instead of 1e-15 | no change |
| B-sources on the code pins without the kit buffers | worse, every point fell through to the transient operating point |
| output buffer's calibration clamps removed (tree and output buffer, ideal VTOP and bias) | no change |
| tree with its buffers alone, VTOP ideal | converged from the neighbour at every code |
| output buffer alone, input stepped by one LSB | converged, about 4 iterations a point |
| tree and output buffer coupled only through ideal unity buffers on TAP and MID | failed |
| the same with MID from an ideal source | converged |

A code change switches hundreds of transmission gates inside one Newton solve. The intermediate iterates of the tree and string nodes lie far from any solution, and through TAP and the mid tap (which reaches the buffer's pair through its calibration input switches) they throw the nanoamp-biased output buffer out of Newton's reach. Nodesets from an operating point at code 8 on the reference, bias, VTOP, MID and the buffer's first stage removed the gmin stepping near that code (35 iterations a point), but the buffer's first-stage output moves 23 mV from code 8 to 128 and a nodeset only helps within a few millivolts of it, so they cover about 15 codes.

## Fix: a cheaper staircase
The bench keeps the transient staircase, one code every 4 us with a 0.5 us maximum step, in ascending order, and reads each code at the end of its hold.

- The code sources have 100 ns edges instead of 5 ns, so the step restarts near 10 ns after each edge rather than below 1 ns.
- TRTOL is 50, so the step grows back after each edge at the simulator's doubling limit. The grid is then set by the edges and the maximum step alone (4,119 points at every corner).
- Codes 8 to 15 are held 12 us. Within about 50 mV of ground the output buffer settles with a tail near 1 us, and a 4 us hold read code 9 up to 173 uV short of its operating point (tt without mismatch), which made code 9 the worst INL code there.

The same run compares code 128, after the step of every bit, and code 9 with operating points at those codes (`stair_err128_uv`, `stair_err9_uv`).

## Result
The former bench (5 ns edges, every code held 4 us, TRTOL at its default) and this one ran on the same schematic netlists and seeds, 3 mismatch samples at each of tt, ss_cold, ff_hot and fs_hot, with the output buffer of one earlier revision in both.

| Corner | Former bench, CPU s a sample | This bench, CPU s a sample | INL, former bench (LSB) | INL, this bench (LSB) |
|---|---|---|---|---|
| tt | 102.0 | 69.9 | 0.1105 to 0.1152 | 0.1104 to 0.1150 |
| ss_cold | 122.5 | 85.8 | 0.1147 to 0.1189 | 0.1150 to 0.1187 |
| ff_hot | 111.6 | 110.2 | 0.1377 to 0.1423 | 0.1342 to 0.1420 |
| fs_hot | 151.0 | 98.2 | 0.4481 to 0.5143 | 0.4476 to 0.5134 |

Every sample kept its worst code. The machine was shared with other runs, so the CPU times scatter by up to 40% from run to run, and the Newton iteration counts are the steadier measure: 24,100 to 25,400 a sample before, 17,200 to 18,200 now (27% fewer).
At the 2.9 ms an iteration of a quiet machine that is about 55 s a sample, against the 40 s wanted, and the tt run without mismatch took 51.5 CPU s against 67.4 s for the former bench.
`stair_err128_uv` stayed within 36 uV and `stair_err9_uv` within 1 uV in all twelve samples.

The staircase is now bound by its grid, about 17 points a code, most of them the doubling of the step from about 10 ns after each edge back to 0.5 us, which the output's settling over about 3 us needs.
A larger cut needs the DC sweep, which needs a warm start: either ngspice outside HSPICE compatibility mode or a deck that moves the output buffer's nodesets with the code.

## On the extracted core
With dac_core drawn, every bench simulates its extraction, which adds 7,349 wiring capacitors to the 1,036 tree and string devices.
We ran the staircase directly in ngspice on the netlists that `signoff sim` wrote at tt without mismatch, with `rusage all`, one at a time beside other runs:

| Run | Transient iterations | Load time (s) | Factor time (s) | CPU (s) |
|---|---|---|---|---|
| schematic string and tree | 15,470 | 42.4 | 5.2 | 64 |
| extracted core | 19,346 | 81.2 | 19.6 | 130 |

Device evaluation still dominates, and the extraction costs both more iterations and more time each.
Further attempts on the extracted core did not reach the 40 s budget:

- Coupling capacitors lumped to ground (each replaced by one to ground from either net) took 148 s against 151 s for the same run as extracted.
  Merging every wiring capacitor into one to ground per net (528 in all) took 94 s against 130 s for the extracted run of the table, with the load and factor times at 62.6 s and 8.7 s and still 19,073 iterations.
  That is a third off at best, at the cost of the coupling between code lines and tree that the settle and system benches should see, so it was not taken.
- `bypass=1` skips the evaluation of devices whose terminals did not move, which is most of the tree. It cut the load time but read code 128 400 mV away from its operating point (`stair_err128_uv`), so it cannot be used.
- A maximum step of 1 us or 2 us in place of 0.5 us cut the iterations by 13% or 18%, and moved the staircase by up to 28 uV or 49 uV against the 0.5 us run (code 229 and 224). The gain is too small for that loss.

The bench stays as above. In CI, with all 8 cores busy, a sample took 131 to 184 s on the extracted core, and the miss is listed in the pending list.
The remaining way is a DC method that starts each code from its neighbour, which needs the output buffer kept within Newton's reach while the tree switches.

## Further attempts on the extracted core
We tried five more changes on the deck that `signoff sim` wrote at tt, mismatch sample 1, run by hand in ngspice one at a time beside other work.
Each staircase was compared code by code with the bench as it stands (19,395 transient iterations, 97 CPU s in this series).

| Change | Iterations | CPU (s) | Largest change of a code against the bench | stair_err128_uv |
|---|---|---|---|---|
| Gear integration, maximum step 2 us | 14,194 | 85 | 267 uV at code 193 | 63 |
| Gear integration, maximum step 1 us | 15,002 | 87 | 119 uV at code 177 | 40 |
| code edges from behavioural sources, which set no breakpoints, 100 ns ramps | 18,505 | 97 | 2.5 mV at code 39 | not read |
| bypass on in the transient, off for the operating points | 19,488 | 160 | 63 uV at code 8 | 399,264 |
| code edges 1 us long in place of 100 ns | 16,682 | 97 | 23 uV at code 16 | -2.0 |

- Gear integration damps the fast modes that the trapezoidal rule keeps ringing at a large step, but at a step near the buffer's time constant it also slows the decay that the staircase reads, so the larger step moved the staircase too far.
- Without breakpoints the step stays at its maximum through each code edge, and the trapezoidal rule leaves the tree's fast modes ringing at that step.
- Bypass did not cut the iterations and made each one dearer here, and its staircase moved.
- The 1 us edges cut the time points by a quarter but the iterations by only 14%, which the CPU time of a shared machine did not show.
  Run under `signoff sim` at ss_cold and fs_hot, mismatch samples 1 and 2, they read code 96 of ss_cold sample 2 449 uV away from the bench as it stands (INL 0.104 LSB against 0.066 LSB), while stair_err128_uv stayed within 26 uV.
  A slow edge lets the kit buffers of rising and falling bits switch tens of nanoseconds apart, so a carry passes through far codes, and the larger glitch outlasts the shorter hold.
  The operating-point checks at codes 128 and 9 do not see such a code, so the edges stay at 100 ns.

A DC sweep that starts each code from its neighbour was tried again with the code pins driven from one swept source through behavioural ramps, so that every code change is spread over several sweep points, and with an event-driven instance in the deck to force the warm start.
The first operating point failed through every gmin and source step and fell back to a transient operating point, both with smooth ramps (floor functions) and with piecewise-linear ones, and with or without the forced warm start.
The same circuit with its code pins on plain voltage sources converged in 4.5 CPU s, so the behavioural sources on the code pins were the cause, and a DC method stays out of reach in this deck.

The bench is unchanged. With the model's 20 transistor INL runs added, 100 INL samples of about 140 CPU s each are now most of the CI's CPU.

## Every block drawn
With the five other blocks drawn, every bench simulates their extractions too. outbuf's extraction lists every finger as its own device, 334 MOSFETs against the schematic's 65 lines, and refbuf's divider is 56 resistor segments. The INL sample keeps its Newton iterations (19,500 to 19,800 at tt) but each costs more.

| INL sample at tt, two samples run side by side on one machine | CPU (s) | Iterations |
|---|---|---|
| only the core drawn (9049bab) | 150, 155 | 19,729, 19,674 |
| every block drawn (dbc3615) | 188, 177 | 19,828, 19,529 |

In the first clean-clone CI run with every block drawn (478a74e), an INL sample took 172 to 232 s with all 8 cores busy, the model bench's runs 283 to 344 s, and the whole `.ci/run` 84.8 minutes and 576 CPU-minutes, over the project's 75 minutes on 8 cores. We tried three changes that leave every bench and every row as they are:
- outbuf's output device in 24 fingers of W 18 rather than 48 of W 9, 24 fewer devices. Its INL samples read 149 and 179 s against 158 and 178 s with 48 fingers in the same pair of runs, no change that the shared machine could show. outbuf's mirror keeps its W 2 fingers, because wider ones raise the diode's VSG and with it the trim units' current (trim step 1.15 mV at W 4, against the row's 1.0 mV).
- The six drawn blocks' configurations run beside the models configuration in `make ci`, one simulation each, since the models configuration's last long runs leave cores idle.
- The whole-circuit samples (rows startup_mismatch and startup_ref_mismatch, 8 to 10 minutes each) come first among the project's rows, because signoff starts runs in the order of the rows and they were the last to start.

The second clean-clone run (23486ea) took 78.2 minutes and 587 CPU-minutes, with every row's figure the same as in the first, still over 75 minutes, because the CPU alone fills 8 cores for 73 minutes. The pending list carries the miss.

One lead was found and not yet taken. Every point of the DC sweeps in tc and linereg fails its first Newton iterations and falls into ngspice's dynamic gmin stepping. With `itl2=12` in place of the default 50 it gives up sooner: tc at fs_hot, 1.62 V took 39.5 CPU s against 45.6 s, and linereg at ff_hot 124 s against 146 s, with every swept voltage the same within 1 nV (runs by hand of the decks that the second run wrote). That is about 7 CPU-minutes of CI's 587, too little on its own.
