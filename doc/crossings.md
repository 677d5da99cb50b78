# Crossings

The signed-off corners pair slow process with cold and the low supply, and fast process with hot
and the high supply. The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them, outside CI, on the schematic, with
`signoff sim` on a copy of signoff/hatch.toml that adds these four corners (2026-12-23).

| Crossing | Process | Temperature | VIN / VSTORE | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 70 C | 0.55 / 1.0 V | bcs |
| ss_cold_high | ss | 0 C | 0.65 / 1.2 V | wcs |
| ss_passives_fast | ss | 0 C | 0.55 / 1.0 V | bcs |
| ff_passives_slow | ff | 70 C | 0.65 / 1.2 V | wcs |

## Results

| Bench (rows) | ff_hot_low | ss_cold_high | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|
| biasstart: bias_start, bias_band, header_pd_current, header_drop | 4.50 us, 38.5 nA, 1.22 nA, 1.50 mV | 10.05 us, 12.9 nA, 0.006 nA, 1.44 mV | 7.21 us, 18.1 nA, 0.003 nA, 2.70 mV | 3.99 us, 27.4 nA, 1.26 nA, 1.05 mV |
| pwrleak: pwr_pd_input_current, pwr_release_current | 16.7 nA, 45.3 uA | 0.65 nA, 60.2 uA | 0.33 nA, 33.5 uA | 22.3 nA, 71.3 uA |
| reverse: reverse_charge | 0.41 % | 0.009 % | 0.007 % | 0.36 % |
| sense: sense_trip (16 samples), sense_kickback, sense_power, sense_decision | -11.9 to 6.6 mV, 1.62 mV, **31.1 nW**, 3.9 ns | 3.2 to 20.8 mV, 1.12 mV, 22.5 nW, 10.7 ns | -9.8 to 8.7 mV, 1.53 mV, 22.1 nW, 28.9 ns | 0.4 to 19.8 mV, 1.27 mV, **35.8 nW**, 2.3 ns |
| overdrive: drive_margin, input_switch_overdrive, recharge_shortfall | 1.51, 506 mV, 0.16 mV | 2.09, 600 mV, 0.26 mV | **1.33**, **273 mV**, 6.74 mV | 2.18, 594 mV, 0.07 mV |

Every row holds at the crossings except two at ss_passives_fast and the sensor's power at the two fast-process crossings. There the flying capacitors
are at their smallest, so each period moves less charge at the level's frequency, while the
input switch and the bottom-plate pull-up are as weak as at the slow corner. The stage then
delivers 1.33 times the current the 40 uW level needs (against 1.5), and the input switch's
least overdrive is 273 mV (against 450), as at the slow corner. Both are listed in
signoff/pending under crossings. The pwrleak and reverse runs at the crossings used the
schematic without the plate-parasitic estimates, which left it once the layout existed.

The sensor's power row is bound at typical only (its budget is set there), but at ff and 70 C the
comparator and divider take 31.1 nW at the low pair and 35.8 nW with slow passives, against
the 30 nW share; both are listed with the crossings in signoff/pending.
