# Design failures

Each failure met while designing, with its cause and the fix. Figures are schematic runs at tt unless
stated otherwise.

## Buffer lost signal into 50 ohm
- Seen: the first buffer (M5 at 1.8 mA, gm5 of 19 mS, RD of 150 ohm, RF of 600 ohm) gave 0.6 V/V from
  its gate to RFOUT, and S21 was 6.6 dB.
- Cause: a shunt-feedback CS stage into 50 ohm gains only about gm5 (RD || 50 ohm), which stays under 1
  below 30 mS.
- Fix: M5 at 3.3 mA (gm5 of 36 mS), RD of 84 ohm shunt-peaked with 4 nH, RF raised to 1.65 kohm so that
  its Miller load on the summing node is light.

## Coupling-cap dividers under budget
- Seen: the budget bench measured the dividers onto M2, M3b and M5 at 0.85 to 0.87 at 4 GHz, against
  the 0.9 of the plan.
- Cause: each cap was sized at ten times the bare gate, without the Miller part of Cgd.
- Fix: Cd to 4.7 pF, C3 to 2.4 pF and C5 to 3.7 pF, with Rg2, Rg3 and Rg5 cut to keep each RC under
  20 ns. The dividers now pass 0.90, 0.95 and 0.92, and S21 at 2 GHz rose from 15.8 to 16.9 dB.

## Input conductance under 18 mS
- Seen: with M1 at 0.21 mA the lna_cg bench read G = 11.3 mS at 2 GHz, although S11 was still
  -13 dB at tt.
- Cause: the first sizing traded M1 current for RL1 gain, and the boost gives (1 + A) gm1 only through
  the Cb divider onto the gate.
- Fix: M1 at 24 um and 0.65 mA. G is now 19.2 mS at 6 GHz, S11 improved to -15 dB and the noise figure
  by 0.25 dB.

## Cancellation residue limited by the d2 phase
- Seen: rho at 4 GHz is 0.65 - 0.46j at code 4, so the residue |1 - rho| is 0.57 and moves little with
  the code.
- Cause: the d2 path (Cd divider, M2, the peaked RL2 pole) lags the d1 path by about 35 degrees at
  4 GHz.
- Tried: a 96 fF phase-matching capacitor on d1 brought rho to 1.08 - 0.29j, but cost 1.9 dB of S21 and
  gained no noise figure, because M1 contributes under 1% of F once the boost divides its noise.
- Status: open. The first cut keeps the circuit without the capacitor; the noise budget shows the
  residue is not what limits the noise figure.
