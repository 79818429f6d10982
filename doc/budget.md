# Jitter budget

The random jitter of the locked loop is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate combines the ring's impulse sensitivity, measured with charge kicks in a transient, with device noise from .noise at frozen bias points of the cycle, and adds the pump, filter, divider and reference through the loop's transfer functions. It is made at tt, N = 16 and 4.0 GHz by `estimate()` in `lugsail/jitter.py`. The model bench calls it at tt for its `jitter_ps`, and `make budget` runs it through `benches/budget.py`, which also draws `doc/plots/phase-noise.png`. Every jitter and phase noise figure below is an estimate from schematic simulations and stated assumptions, never a measured random jitter.

## Result

Run `make budget` at tt (commit 3b061ef, 2026-12-23, `doc/runs/budget-tt.txt`), schematic, estimate. Jitter is rms, integrated from 1 to 125 MHz at 4.0 GHz, and a share is the source's part of the total variance.

| Source | How it is found | Jitter | Share |
|---|---|---|---|
| ring stages | impulse sensitivity and .noise at 16 bias points | 2.115 ps | 79.2 % |
| ring tail and control | .noise of the tail devices, through Kvco | 0.803 ps | 11.4 % |
| pump and bias | .noise of the idle pump, gated by the reset overlap | 0.619 ps | 6.8 % |
| filter | .noise of the filter | 0.335 ps | 2.0 % |
| dividers | budgeted edge jitter, not measured | 0.159 ps | 0.4 % |
| reference | assumed phase noise | 0.101 ps | 0.2 % |
| total | | 2.376 ps | |

Against the architecture's budget:

| Part | Estimate | Budget |
|---|---|---|
| ring and tap buffers | 2.26 ps | 1.5 ps |
| dividers | 0.16 ps (budgeted) | 0.5 ps |
| detector, pump, filter, bias | 0.70 ps | 1.0 ps |
| total | 2.38 ps | 1.9 ps, row 4.0 ps |

The total meets the specification's 4.0 ps, but the ring takes 2.26 ps against its 1.5 ps share and the total is over the 1.9 ps budget. The tail's share grew from 0.47 to 0.80 ps when the control device was moved behind its two mirrors, whose four devices now add their noise to the tail's. The free-running ring (stages and tail) is at -82.4 dBc/Hz at 1 MHz and -102.5 dBc/Hz at 10 MHz, falling 20 dB a decade, so folded white noise dominates over the whole band and flicker adds little. This noise sets the output near the loop bandwidth (9.55 MHz with these parameters), where the loop no longer suppresses it. A wider loop or a quieter ring would lower it. The run took 2.12 CPU minutes.

## Loop parameters

`make budget` builds the parameters from the architecture's nominal values and its own runs. The model bench passes its own, measured at the same corner.

| Parameter | Value in `make budget` | Source |
|---|---|---|
| band | 11 | the loop bench's preset band at tt |
| Kvco | 1842 MHz/V (Kv/N 115 MHz/V) | band 11 at 0.25 and 0.45 V, tuning runs of the bench |
| control voltage | 0.291 V | linear between the band's ends for 4.0 GHz |
| Ip | 50 uA | nominal (the pump deck reads a 50.9 uA sink) |
| R, C1, C2 | 8.5 kOhm, 10 pF, 0.5 pF | nominal, times rscale and cscale |
| reset overlap | 45 ps | nominal, middle of the 30 to 60 ps range |

Kvco is the band's mean slope over the window, as the model's linear band reads it. The ring runs at 3.991 GHz in the reference run.

## Method

### Impulse sensitivity

The ring runs at band 11 and the control voltage for 4.0 GHz, with its real loads: the eight output buffers at trim code 16 into 20 fF and the divide-by-2 on tap. It starts from the held state of en low, is released at 0.2 ns, and uses trap with a 1.25 ps step (200 a cycle). The kicked run places 32 triangular current pulses of 0.5 fC and 4 ps into p0, 1.5 periods plus 1/32 of a period apart from 0.75 ns on, so they fall on 32 evenly spaced points of the cycle. The unkicked reference run gives the period and the last crossing of every phase.

The offset after each kick is the mean, over both crossings of all eight phases, of the kicked run's crossings from the reference train (the reference run's last crossing continued at its period), taken from 0.6 of a period after the kick to the next kick. The kick's phase shift is that offset less the one before it, so a slow drift of the period hardly enters. The two runs must agree within 0.05 ps before the first kick, or the estimate stops. Kicks of half the charge give the same ring share within 0.1 % (`doc/runs/budget-linearity-tt.txt`), so 0.5 fC is within the linear range.

A third run drives a steady 2 uA into p0, which moves the frequency by mean(h) I / 2 pi. On the current-fed ring a kick's charge also moves the head nodes, and the ring carries part of the kick on for a nanosecond or more, past the window in which each kick is read. The kicks therefore give the shape of h and the steady run its mean: the sensitivity is moved by a constant until its mean gives the steady run's shift, which keeps the larger of the two for flicker. The estimate stops when the two differ in sign or by more than a factor of 2. At tt the steady run moved the ring by -2.311 MHz against -1.707 MHz from the kicks' mean (model bench at tt, commit 8297a77, estimate), so the mean is taken 35 % larger than the kicks give. On the ring with the tail alone the two agreed within 5 % (-4.65 against -4.89 MHz), and the estimate then stopped at a 25 % difference. The kicks start 2 ns after release, because the header bias settles for about a nanosecond and the reference run's period is carried over the whole kick train.

### Device noise of the ring

Sixteen bias points are taken from one cycle of the reference run. At each, a .noise run holds p0 to p7 and the tail at their voltages of that instant, p0 through a 0 V sense source, and reads the short-circuit noise current into p0 from 100 kHz to 10 GHz, flicker and thermal. The excess phase density of one node is

    S(f) = [mean(h s(f))]^2 + mean(h^2 w^2) - [mean(h w)]^2

where h is the sensitivity in rad/C and s the noise current density at each point of the cycle, and w is s at 1 GHz, the white level that the harmonics of the cycle fold down. The first term carries flicker through the mean of the sensitivity. The eight nodes are taken as equal, each with the sensitivity of p0 moved by its eighth of the cycle, and uncorrelated, so the ring's free-running phase density is 8 S(f) / (2 pi f)^2. Kicks into p3 in place of p0 give a sensitivity 11 % larger in rms (0.0514 against 0.0461 rad/fC) and a ring share of 2.19 ps against 2.15 ps (`doc/runs/budget-symmetry-tt.txt`), so the assumption moves the result by about 2 %. p0 alone carries the divider, while the other phases carry its copy as a dummy load.

The tail devices (the lift pmos, the 2.4 kOhm tail resistor and the control nmos with the four devices of its two mirrors) modulate every stage together, so their noise is read separately, as the noise current into the held tail referred to ctrl through the gain from ctrl to that current, and it enters through Kvco as Kvco^2 S_v / f^2.

### Pump, filter, dividers and reference

The pump's noise is read in the idle state, where both currents flow into the dummy branch and the replica amplifier is in its loop. The net current noise of the two branches is the current into the dummy node's capacitance. In lock that current reaches out only during the reset overlap, a duty d of 45 ps in 4 ns, so its flicker enters as d^2 and its white part as d. The filter's noise is the open-loop voltage at ctrl from .noise of the filter alone (R, hold switch, C1 and C2), fed from an ideal current source as the pump feeds it.

The dividers' noise is budgeted, not measured. Every feedback edge is given 0.5 ps rms of white jitter over the reference's Nyquist band (tap buffer, divide-by-2 and divide-by-6, 7 or 8 together), which is the architecture's divider share taken as a per-edge figure and so pessimistic. The reference's phase noise is assumed, at -150 dBc/Hz far out and -130 dBc/Hz at 10 kHz rising 20 dB a decade closer in.

### Loop

The loop is taken in continuous time, which holds while the bandwidth stays near a twentieth of the reference. With Kv in Hz/V at the oscillator,

    G(s) = Ip Kv Z(s) / (s N),  Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

| Source | Output phase per unit of the source |
|---|---|
| ring and tail, free-running phase | 1 / (1 + G) |
| filter, open-loop voltage at ctrl | (Kv / jf) / (1 + G) |
| pump, current | (2 pi N / Ip) G / (1 + G) |
| reference and dividers, phase at the detector | N G / (1 + G) |

The output phase density is integrated from 1 to 125 MHz and divided by 2 pi times 4.0 GHz. The tests in `tests/test_jitter.py` hold the integration to flat and 1/f^2 densities, the transfer functions to the closed form of the second-order loop, the filter to its series and shunt ends, and the folding to stationary, gated and odd-symmetric cases.

## What the estimate leaves out

The supply is ideal, so supply noise is not included. The output buffers' own noise, which adds to each phase output but not to the loop, is not included, and neither is the detector's. The tap buffer is inside the budgeted divider figure. The stage devices' noise into the tail is left out of the tail term, because the tail is held in the node runs. The sensitivity is measured on p0 and the other seven nodes are assumed to match it, which p3 confirms to about 2 % in the result. The detector's sampling and the folding of noise above half the reference frequency are not modelled.

## Running it

`make budget` runs `signoff sim benches/budget.toml budget --corner tt` and records the command, the date and the printed figures in `doc/runs/budget-tt.txt`. The bench writes its decks under `build/signoff/budget.sim.budget/`. It uses at most two ngspice processes at once, and the kicked transient takes most of its time. `cpu_minutes` is the CPU time of the script and its finished ngspice runs from the system's account. The recorded runs were made when it still added the elapsed time of each ngspice log, which grows when the machine is loaded. `make budget-linearity` repeats the estimate with kicks of 0.25 fC and `make budget-symmetry` with the kicks into p3. Neither draws the plot.
