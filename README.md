# Imatra-Lock

Imatra-Lock is a 7.7 GHz all-digital PLL for the clock generator of a system-on-chip on IHP SG13G2, at 1.2 V +-5 % and -20 to 120 C. It multiplies a 236 to 244 MHz reference by 32 in an LC DCO and delivers DCO/2 through a CML buffer. Its Vernier TDC takes the supplies of its two delay lines from a switched replica ring PLL: a 17-cell slow ring and a 19-cell fast ring lock to the reference on alternate cycles through one PFD and charge pump, so the TDC step stays at Tref/323 (12.9 ps at 240 MHz) across process, voltage and temperature. A PI filter in SystemVerilog, run at REF/2 on the sum of two TDC words, drives the DCO's coarse and fine capacitor banks.

This is the first cut: every analog block is a transistor-level xschem leaf cell on the kit's devices, with a hand-written SPICE level above it, and the logic that acts in lock runs inside ngspice through `d_cosim` with Icarus. The whole loop of transistors locks at the typical corner in ngspice.

## Block diagram

```
        +-------------------- replica loop ------------------------+
        |  ring17 -LS-+                      +--> filter A --> SF --+--> VREG_S
REF ----+-> PFD <-----mux (REF/2) ---> CP ---+                          |
   |    |  ring19 -LS-+                      +--> filter B --> SF --+--> VREG_F
   |    +----------------------------------------------------------+     |
   |                                                                      v
   +--> entry + 9 slow cells  --> slow line, 14 stages (VREG_S)    15 arbiters on
DIV --> entry + 11 fast cells --> fast line, 14 stages (VREG_F)    tap buffers 0 to 14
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

The table gives the sign-off rows measured so far. Every circuit figure is from a transistor-level schematic run in ngspice 45 at the corner named (typ: tt, 1.20 V, 27 C; slow: ss, 1.14 V, 120 C; fast: ff, 1.26 V, -20 C), with the kit's junction areas and estimated wire loads, and nothing is drawn or extracted yet. The bandwidth, phase margin, jitter, relock and spur rows come from the phase-domain model (`model/`), run on block figures that its bench measures on the schematic at the same corner. Every figure is from the whole sign-off run of `.ci/run` on a clean clone with an empty HOME, on 23 December (commit 4daa739; TDC figures the worst of 236, 240 and 244 MHz, the DNL the worst of ten mismatch samples at typical), which took 63 minutes. That run ended SIGNOFF FAIL only because three pending rows were met in it, and they are now off the list. Every loop bench finds its coarse and fine presets by a band search at its corner and REF and starts its lock pass from the state of a replica pass. The lock figures at typical are from its loop_phase run: the whole transistor loop (1235 MOS, 2 HBT, every analog block as transistors, the logic in `d_cosim` started from its presets), started with DIV 4.5 TDC steps late at the TDC's pins, which read +9 first, settled to +-1 by word 11 of 50 and agreed with the model within 10.87 % on the fine-code trajectory, in 2563 s. Its frequency-step run (loop_freq) stepped the fine code by 15 codes from lock, 483 ppm, held +-1 over its last 32 words, but its fine codes differed from the model's by 68.75 % of their excursion, which stays pending. At every corner the settling run (behavioural DCO and dividers fitted at the corner, every other block as transistors) and the ten-cycle run (every block as transistors, started in lock from the logic's presets) hold the loop. The datasheet (`doc/datasheet.rst`) has the details, the plots, the crossings and the run cost.

| Row | Limit | typ | slow | fast | State |
|---|---|---|---|---|---|
| DCO lowest frequency | at most 7.49 GHz | 6.967 | 6.634 | 7.351 | met |
| DCO highest frequency | at least 7.87 GHz | 8.388 | 8.026 | 8.794 | met |
| Fine-to-coarse overlap | at least 30 % | 65.3 | 64.7 | 65.5 | met |
| Divider ratio at 7.49 and 7.87 GHz | exactly 32 | 32, 32 | 32, 32 | 32, 32 | met |
| TDC step against Tref/323 | +-10 % | 1.989 | 0.780 | 2.695 | met |
| TDC range | at least 150 ps | 194.1 | 190.8 | 193.6 | met |
| TDC reach, early and late | -75 and +75 ps | -94.13, 99.98 | -91.73, 99.06 | -96.29, 97.28 | met |
| Replica follower margin | at least 50 mV | 149.9 | 58.22 | 281.4 | met |
| TDC DNL under mismatch, worst of ten samples | at most 0.5 LSB | 3.95 | | | pending |
| Logic outputs unknown after reset | 0 | 0 | | | met |
| Whole transistor loop, error over the last 32 words | at most 1 LSB | 1.0 | | | met |
| Whole transistor loop, error at the start | at least 3 LSB | 4.0 | | | met |
| Model against transistors, phase step | at most 20 % | 10.87 | | | met |
| Whole transistor loop after a frequency step, error | at most 1 LSB | 1.0 | | | met |
| Frequency step at the start | at least 300 ppm | 483 | | | met |
| Model against transistors, frequency step | at most 20 % | 68.75 | | | pending |
| Settling run, error over the last 32 words | at most 1 LSB | 1.0 | 1.0 | 1.0 | met |
| Settling run, error at the start | at least 3 LSB | 4.0 | 4.0 | 3.0 | met |
| Ten-cycle run, DCO cycles per reference cycle | exactly 32 | 32 | 32 | 32 | met |
| Ten-cycle run, correction sign | +1 | +1 | +1 | +1 | met |
| Bandwidth in lock (model) | 1.5 to 2.5 MHz | 2.130 | 1.812 | 2.165 | met |
| Phase margin in lock (model) | at least 50 deg | 76.6 | 77.3 | 77.2 | met |
| Integrated jitter, 10 kHz to 100 MHz (model) | at most 1.5 ps | | 0.254 | | met |
| Relock from standby (model) | at most 64 cycles | 40 | 41 | 42 | met |
| Spur at REF (model) | at most -40 dBc | -106.4 | -111.4 | -96.3 | met |
| Spur at REF/2 (model) | at most -40 dBc | -142.8 | -129.9 | -120.3 | met |

The lock transient is `doc/plots/lock_typical.png` and the typical tuning curves `doc/plots/dco_tuning_typical.png`. Every row not yet met in CI and every part not yet built (calibration, standby and wake in the logic, the replica control, the register block, the logic's bench and flow, power, the layout of the Vernier lines) is listed in `signoff/pending`, which CI prints, together with the cases of the plan that the first cut still misses. The frequency-step run's transient, from the same sign-off run, is `doc/plots/lock_freq_typical.png`.

## Running

The main job locks the whole transistor loop at the typical corner and draws its lock transient (`doc/plots/lock_typical.png`). It takes about 43 minutes (2563 s in the last sign-off run, with seven other runs sharing the machine) and prints its progress every minute:

```
make lock
```

The frequency-step run of the whole transistor loop, a step of 15 fine codes from lock, is also part of the sign-off. It takes about an hour (3509 s in the last sign-off run) and draws `doc/plots/lock_freq_typical.png`:

```
make lock-freq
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
| `model/` | phase-domain model of the loop (NumPy, SciPy) |
| `signoff/` | locked limits copy, configuration, pending list |
| `doc/` | datasheet, design review table, design-failure notes, plots |
| `tests/` | own test inputs, planted-fault patches, tests of the measurement code |
