# Model sigma of 2.96 mV against 2.22 mV from the transistors

## Symptom

The first model bench simulated the core, the divider and the pass device as
separate decks. Under 30 fixed-seed mismatch samples at tt
(`signoff sim signoff/nevis_rail.toml model --corner tt --samples 30`) the
model's output sigma came out at 2.96 mV, against 2.22 mV for the whole
regulator's load sweep in the same command, and single samples differed by
more than the 1 mV of model_agreement.

## Cause

ngspice draws the mismatch of each device in instance order. A block deck
with its own instance order gives every device a different draw from the one
that the same device gets in the regulator, so the model and the transistors
saw two different chips in each sample.

## Fix

The bench builds its block decks from the regulator's own top cell, with the
loop nets split per block and every instance kept in its place, so each
sample draws the same deviations for each device in both. The pass device
still runs alone, because its mismatch reaches VOUT only through the core's
gain. The 30-sample run then gave 2.242 mV from the model sample by sample
against 2.221 mV, with a largest model error of 0.34 mV in any sample
(`make yield`, 2026-12-25).
