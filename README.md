# peak-null

peak-null is a 2 to 6 GHz low-noise amplifier for the receive path of a multi-band radio, on IHP SG13G2
with sg13_lv devices and one 1.08 to 1.32 V supply. The input is a common-gate stage whose gm is
boosted by a capacitor from the inverting output of a common-source cancelling stage, so a 50-ohm match
holds at a fraction of the usual current. The cancelling stage senses the input through a decoupling
capacitor, and a summing stage adds the two paths with equal weights, which cancels the common-gate
device's channel noise when A Rs = RL1. A 3-bit code on the cancelling stage's bias current restores
that balance over process and temperature, and a MODE pin selects high gain (HG) or low power (LP).

```
  RFIN --+-- x ----------------- M1 source      (lna_cg)
         |                       M1 gate g1 <---- Cb ----+
         |                       M1 drain d1 ------------|----> M3a follower   (lna_sum)
         |                                               |
         +-- Cd -- g2 -- M2 (20 units), drain d2 --------+----> M3b via C3
         |          ^    RL2 + Msw, peaking at ld2 (lna_cs)            |
         Ls         | itrim into M2r                                  sum --> M5, RD, RF --> Cout --> RFOUT
         |          |                                                        (lna_buf, peaking at ld5)
        VSS       lna_trim (CODE[2:0]) <-- vbpt -- lna_bias (mirrors, MODE) <-- IREF
```

## Results

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| RFIN | in | 50-ohm RF input, at VSS for DC through Ls |
| RFOUT | out | 50-ohm RF output, AC-coupled |
| VDD, VSS | supply | 1.08 to 1.32 V, 1.20 V typical |
| IREF | in | 50 uA sunk by the IP; the source is fed from VDD, so its power counts |
| MODE | in | 1 for HG, 0 for LP; weak pull to HG when open |
| CODE2, CODE1, CODE0 | in | trim code, CODE2 the MSB; weak pulls to 4 (100) when open |

## Files

| path | contents |
|---|---|
| `cells/*.sch` | the six leaf cells as xschem schematics |
| `top/peak_null.spice` | the top level, hand-written, with the lumped inductors |
| `benches/` | ngspice decks (tran, iip3, trim, pins_open) and the block benches |
| `peaknull/` | measurement code: noise figure, k and delta, worst over band, code pick, IIP3, the hg and lp benches and the budget |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | budget, design review, design failures |

## Running

The main job runs every bench at tt on the schematic and prints its figures and rows:

    make tt

The tests, which `.ci/run` calls:

    make test

`make signoff` runs the whole sign-off on every configuration in `signoff/`.

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The IP has no clocked logic and no RTL, so the logic parts of the check (a self-checking bench, an
Icarus reset test, the OpenROAD flow and a logic fault) do not apply. Every Python package that the
project uses (numpy, scipy, scikit-rf, pytest, matplotlib) was available.
