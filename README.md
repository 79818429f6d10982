# lugsail-clock

lugsail-clock is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12, 14 or 16 to 3.0, 3.5 or 4.0 GHz and delivers eight phases 45 degrees apart, for the PHY of a stacked-memory interface. It is hand-written SPICE on the ASAP7 LVT FinFET models at 0.7 V, for -40 to 125 C, and nothing is drawn. The loop, the band plan and the standby that holds the filter capacitor are described in `doc/architecture.md`, and the review of the plan in `doc/design_review.rst`.

```
              +-----+  up/dn  +----+  ctrl  +--------------------+  p0..p7  +--------+
  ref ------->| pfd |-------->| cp |---+--->| ring, 16 bands     |--------->| outbuf |---> out0..out7
  250 MHz  +->|     |-- wide  +----+   |    | 4 stages, 8 phases |          | x 8    |     20 fF each
           |  +-----+           ^      |    +--------------------+          +--------+
           |                    |    +-----+           | tap                    |
           |              ibias |    | lpf | R, C1     v                        v
           |              +------+   | hold, preset  +------+   +--------+  +---------+
           |              | bias |   +-----+         | div2 |-->| div678 |  | dutydet |--> dec
           |              +------+                   +------+   +--------+  +---------+
           |                                                        | fb
           +--------------------------------------------------------+
```

## Results

RESULTS_TABLE

Every figure above names the run that made it and whether it comes from the schematic (transistors in ngspice) or the model. Nothing is extracted. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and Python 3.11 or newer. `signoff run signoff/lugsail.toml` runs every bench at the locked corners and judges each figure against the locked limits in `signoff/lugsail.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Commands

Run the closed loop on transistors (about LOOP_MINUTES CPU minutes at tt):

    make loop CORNER=tt

Run the tests:

    make test

Both create the local Python environment (`.venv`, from `requirements.txt`) on first use. Other targets:

| Target | Runs |
|---|---|
| `make loop-split CORNER=tt` | the loop bench as CI runs it: settling run and short transistor run |
| `make blocks BLOCK=ring CORNER=tt` | one bench at one corner |
| `make slice CORNER=tt` | the CPU rate of the whole transistor loop over 20 ns |
| `make signoff` | the whole sign-off, as CI runs it |
| `make pending` | the open items |

LOOP_SECTION

## Layout

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `pll_core.sp`, the analog top that the benches include |
| `benches/` | command benches for `signoff`, the behavioural stand-in of oscillator and dividers, and the designers' block decks under `design/` |
| `lugsail/` | deck writing, the ngspice runner and the measurements, with their tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failures met on the way, attempts at missed limits, recorded runs |
