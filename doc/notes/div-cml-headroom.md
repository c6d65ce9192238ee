# First CML divider cell did not toggle

## What failed

The first div23_cml, run on its own at 3.8 GHz and tt, never divided. Every latch output sat near 1.0 V with about 100 mV of swing, and the tail node of each latch stood at 0.16 V.

## Cause

The latches carried 250 µA through 1.5 µm to 3 µm devices. At the 0.6 V to 0.7 V of gate drive that a 1.14 V stack leaves, an sg13_lv_nmos at minimum length gives only 15 µA/µm to 35 µA/µm, so the data pair needed all of its gate voltage and pulled the clock pair into deep triode. With its source at 0.16 V both clock devices stayed on across the whole clock swing, and the current never switched between track and hold.

## Fix

Every latch now runs 200 µA through 6 µm devices (four fingers), with 1.9 kΩ rppd loads for a 0.33 V to 0.37 V swing. The tail node rests at 0.25 V (slow) to 0.32 V (fast), so the off clock device sees at most 0.35 V of gate drive. The swallow and modin controls steer the track current above the clock pair, where the common source stays near 0.4 V. A divide-by-two of two such latches toggled up to 6 GHz at slow.

## Run

Hand runs of the cell alone (modin high, p low and high) and of a two-latch divide-by-two, schematic, at tt, slow and fast, on the circuits of commit a077121, with decks that were not kept in the repository. Bench div (`signoff sim signoff/lapel.toml div --corner slow`) counts the committed divider.
