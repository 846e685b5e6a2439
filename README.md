# Imatra-Lock

Imatra-Lock is a 7.7 GHz all-digital PLL for the clock generator of a system-on-chip on IHP SG13G2, at 1.2 V +-5 % and -20 to 120 C. It multiplies a 236 to 244 MHz reference by 32 in an LC DCO and delivers DCO/2 through a CML buffer. Its Vernier TDC takes the supplies of its two delay lines from a switched replica ring PLL: a 17-cell slow ring and a 19-cell fast ring lock to the reference on alternate cycles through one PFD and charge pump, so the TDC step stays at Tref/323 (12.9 ps at 240 MHz) across process, voltage and temperature. A PI filter in SystemVerilog, run at REF/2 on the sum of two TDC words, drives the DCO's coarse and fine capacitor banks.

This is the first cut: every analog block is a transistor-level xschem leaf cell on the kit's devices, with a hand-written SPICE level above it, and the logic that acts in lock runs inside ngspice through `d_cosim` with Icarus.

## Block diagram

```
        +-------------------- replica loop ------------------------+
        |  ring17 -LS-+                      +--> filter A --> SF --+--> VREG_S
REF ----+-> PFD <-----mux (REF/2) ---> CP ---+                          |
   |    |  ring19 -LS-+                      +--> filter B --> SF --+--> VREG_F
   |    +----------------------------------------------------------+     |
   |                                                                      v
   +--> entry + 10 slow cells --> slow line, 14 stages (VREG_S)    15 arbiters on
DIV --> entry + 12 fast cells --> fast line, 14 stages (VREG_F)    taps 0 to 14
 ^                                                                 | therm[14:0]
 |                                                                 v
CMOS /4 <- CML /2 <- CML /2 <- CML /2 <-+            logic (tdc_decode, pi_filter,
                        |               |            sequencer, config_regs)
                        v               |                        | coarse[5:0] fine[7:0]
                    CML buffer          |                        v
                    CLKOUT_P/N          +--------------- DCO (npn13G2 pair, MOS tail,
                                                         cmim banks, coil pi model)
bias: beta multiplier, mirrors to DCO, dividers, buffer, CP and followers   (LS: level shifter)
```

## Results

The table below gives the figures of the block benches in the first sign-off run on a clean clone, which was stopped before its loop bench and fault check had finished. Every figure is from a transistor-level schematic run in ngspice at the corner named (typ: tt, 1.20 V, 27 C; slow: ss, 1.14 V, 120 C; fast: ff, 1.26 V, -20 C), with the kit's junction areas and estimated wire loads. No figure comes from the phase-domain model, which is not built yet, and nothing is drawn or extracted yet. The datasheet (`doc/datasheet.rst`) has the details and the run cost.

| Row | Limit | typ | slow | fast | State |
|---|---|---|---|---|---|
| DCO lowest frequency | at most 7.49 GHz | 7.001 | 6.649 | 7.217 | met |
| DCO highest frequency | at least 7.87 GHz | 8.217 | 7.981 | 8.303 | met |
| Fine-to-coarse overlap | at least 30 % | 62.7 | 63.0 | 64.8 | met |
| Divider ratio at 7.49 and 7.87 GHz | exactly 32 | 32, 32 | 32, 32 | 32, 32 | met |
| TDC step against Tref/323 | +-10 % | 8.08 | 3.55 (240 MHz only) | 12.29 | open |
| TDC range | at least 150 ps | 205.7 | 200.4 (240 MHz only) | 213.7 | open at slow |
| TDC reach, early and late | -75 and +75 ps | -109.1, 96.6 | -109.9, 90.5 (240 MHz only) | -110.8, 102.9 | open at slow |
| Replica follower margin | at least 50 mV | 153.6 | 68.0 (240 MHz only) | 284.5 | open at slow |
| Logic outputs unknown after reset | 0 | 0 | | | met |
| Whole transistor loop, lock at typ | at most 1 LSB | no lock yet | | | open |

TDC figures are the worst of 236, 240 and 244 MHz. At the slow corner the bench stopped at 236 and 244 MHz because the last arbiter's output went back near +80 ps. The whole transistor loop (1011 MOS, every analog block as transistors, the logic in `d_cosim`) has not locked yet. Earlier runs stopped with "timestep too small" in the DCO pair at a breakpoint, and with the machine otherwise idle its 41 ns alignment pass alone ran more than 28 minutes, so the whole 340 ns run needs more than 4 hours. The bench keeps a 30-minute limit so that CI stays within its time, and the row stays open. Every open row and every part not yet built (the phase-domain model, calibration, lock detection, standby and wake, the register block, the layout of the Vernier lines) is listed in `signoff/pending`, which CI prints.

## Running

The main job locks the whole transistor loop at the typical corner and draws its lock transient (`doc/plots/lock_typical.png`):

```
make lock
```

CI's check builds every netlist and the logic from source, runs the project's own tests and then the whole sign-off:

```
make all test
signoff run signoff/imatra.toml
```

`signoff run signoff/imatra.toml` is the test command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason; those rows are open items, not met rows.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges the benches against the locked limits in `signoff/imatra.limits.toml`), ngspice 45 with XSPICE and the Icarus `d_cosim` shim, xschem, Icarus Verilog, Tcl 8.6, GNU make and Python 3 with NumPy, SciPy and matplotlib. The IHP SG13G2 kit is expected under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian and PyPI packages and checks for the rest.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/<block>/` | xschem leaf cells and the block's SPICE level above them |
| `analog/top/` | the analog top that wires every block |
| `rtl/`, `tb/` | SystemVerilog logic and its Icarus benches |
| `bench/<block>/` | ngspice decks and Tcl command benches |
| `signoff/` | locked limits copy, configuration, pending list |
| `doc/` | datasheet, design review table, design-failure notes, plots |
| `tests/` | own test inputs, planted-fault patches, tests of the measurement code |
