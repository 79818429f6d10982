# ci-time

Row ci-time: the whole CI run on a clean clone within 50 minutes on this machine. The CI run of b3ee7e5 took 3697 s, and the duty bench at ff ended 46 minutes into its spec stage. The duty bench's share of the aim is at most 25 CPU minutes at ff and 22 at tt and ss, judged on the same rows, seeds, search, decisions and settling test, with the same codes per seed.

## Duty bench

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | decision decks skip their settings after a transient that stops short (the deck runs again whole at 2 ps as before), and a deck whose quick operating point failed goes to the full solver without a quick run at 2 ps | decision runs at ff 15.39 to 11.60 CPU minutes on the CI run's output waves, every decision value and code the same; the whole bench 24.82, 32.53 and 43.95 CPU minutes at tt, ss and ff (28.76, 32.19 and 54.33 in the CI run) with the CI run's codes and every printed figure, missing the aim at every corner | search driven on the CI run's waves, ff, commits 7deadd6 and b404c38 side by side; `signoff sim signoff/lugsail.toml duty` at tt, ss and ff, commit b404c38, schematic, 2026-12-23 (duty bench cost record) |
| 2 | every decision deck at 2 ps at ff, so that none stops | no deck stops, the 200 decks of the CI run take 8.58 CPU minutes, and 2 of 1600 decisions turn (seeds 12 and 17), so the codes would follow other paths | the CI run's decks at 2 ps, ff, 2026-12-22 |
| 3 | a setting that stops at 3 ps runs again alone at 2 ps within its deck | 3 of 1600 decisions turn (seeds 8, 10 and 20), in settings that passed at 3 ps in a deck that stopped | the CI run's decks at 3 ps, ff, 2026-12-22 |
| 4 | gear integration, or 1 fF on dec, in the decision decks at 3 ps | 95 decks still stop with gear; with 1 fF 3 stop and 3 decisions turn | the CI run's decks, ff, 2026-12-22 |
| 5 | 1 fF on the divider's outputs in the output runs, to stop their step collapse at ff | the outputs' waves move by up to 50 uV at tt, where 10 uV in every reading is expected to turn 2 or 3 decisions of a corner | seed 3 run 4 of the CI run, tt, 2026-12-22 |
| 6 | KLU in the output runs | waves within 0.2 uV, no saving visible under a load of 7 | seed 3 run 4 of the CI run, tt, 2026-12-22 |
| 7 | stopping an output run once every output has settled | the last reading of a run ends at 0.97 of it (median, 0.74 at least), so at most 4 % of the simulated time, and each run's windows are timed by the ring's period over the whole run | the CI run's waves at tt, ss and ff |

The output runs take 20.4, 23.6 and 33.4 CPU minutes at tt, ss and ff in the CI run, which alone is near or over the aim at tt and ss and over it at ff. Their readings decide comparisons whose trip points lie within a few microvolts of a reading in a few of each corner's 1600 decisions, so no change to their step, length, loads or restarts keeps the codes. At ff 49 of them stop at 3 ps and run again at 2 ps, and the stopped attempts cost about 4 CPU minutes, which cannot be saved while the runs that follow them stay as they are.
