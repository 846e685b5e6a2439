==========================================
Loop: start frequency set by the time step
==========================================

The first closed-loop run with the real logic and the behavioural stand-ins
started at w = +7 as planned and then walked into saturation at w = +15 within
20 words, while the fine code fell from 128 to 88. The stand-in resonator was
set to 7.68 GHz, but trap integration at a 2.6 ps step ran it at 7.671 GHz
(period 130.359 ps against 130.208 ps), the (omega h)^2 / 12 error of the
trapezoidal rule. The 9 MHz offset is 36 fine codes, and with a saturated word
the integrator pulls only about half a code per update, so the phase ran away
faster than the loop could follow.

The loop now runs at the DCO bench's step of 2.4 ps, so the bench's presets
carry the same integration error, and the alignment pass times the tank over
64 periods at the preset codes and trims the fine preset by the measured
offset before the lock pass. With the trim (+5 codes at 2.4 ps) the
behavioural run started at w = +7, settled by word 30 and held |w| = 1 over
the last 32 words. The same trim absorbs a tank load that differs between the
DCO bench and the analog top, which at 250 kHz a code means about 0.07 fF.
