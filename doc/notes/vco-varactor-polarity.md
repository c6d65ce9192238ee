# Oscillator gain of the wrong sign

## What failed

The first varactors for the centre-tap oscillator were pmos units with their gate on the coupled node and their channel ends and well on vctrl. At tt the frequency fell from 4.12 to 3.93 GHz at band 8 as vctrl rose from 0.3 to 0.9 V, a gain of about -310 MHz/V. The pump and the band search expect a positive gain.

## Cause

With the channel on vctrl a higher vctrl inverts the channel further, which adds capacitance and lowers the frequency.

## Fix

The terminals were swapped. The gate is on vctrl and the channel ends and the well are on the coupled node, which is biased above vdd/2. A higher vctrl then takes the channel out of inversion and raises the frequency. An nmos in the same place would have its gate on the coupled node and its bulk on vss, and by hand that gate peaks near 1.55 V (vdd/2 plus a threshold plus the swing).

## Run

A hand run of bands 0, 8 and 15 at three control voltages, tt, on the schematic of commit 76f7329, with a deck that was not kept in the repository. Bench vco (`signoff sim signoff/lapel.toml vco --corner tt`) gives the committed oscillator's curves.
