================================================
Logic: d_cosim input vector wider than 32 bits
================================================

The first layout of the top had a 47-bit input vector (gains, presets,
thermometer, reset and REF in parallel). ngspice's Icarus shim stores each
Verilog port in a single 32-bit value and shifts each bit into it by its index,
so bits 32 and above are lost. A scratch deck that echoed selected input bits
of a 47-bit port through d_cosim showed din[46] and din[40] as unknown at the
DAC bridge and din[33] arriving on the output assigned to din[1].

The fix keeps one input vector of exactly 32 bits. The thermometer, reset and
REF stay parallel, and the gains and preset codes are written through a
3-bit address and 12-bit data port on the top 15 bits. The 17-bit remainder
could not carry the gains anyway, because a 1 % gain resolution over Kdco of
150 to 400 kHz needs 9 bits each for kp and ki.
