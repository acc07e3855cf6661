# Strobe-path delay against supply noise

Written by `make supply-path` (benches/supply_path.py, its --record step) from `signoff sim benches/supply_path.toml supply_path` at ss, tt, schematic, written 2026-12-21 20:33 UTC.
The supply of the slice carries nothing, a 10 mV sine at 1 GHz, a 10 mV sine at 100 MHz over one period, or a 10 mV step down. Each figure is the largest change of the delay from the host-pad RDQS crossing to the rck rise it makes, against the quiet deck's same edge, over 10 mV. The DRAM drivers sit on their own quiet supply. The regulated path runs on strobe_ldo from a quiet 0.58 V bench reference with a bench decoupling capacitance.

## ss

Commit 43f8a4f, VDD 0.665 V, decoupling 200pF scaled by kcap, 1572.8 CPU-seconds for the bench.

| supply | code | delay ps | 1 GHz ps/mV | 100 MHz ps/mV | step ps/mV | worst ps/mV | burst drift ps | load mA |
|---|---|---|---|---|---|---|---|---|
| ldo | 30 | 518.8 | 0.012 | 0.104 | 0.123 | 0.123 | 7.65 | 0.819 |
| ldo | 105 | 726.9 | 0.045 | 0.137 | 0.160 | 0.160 | 10.12 | 0.803 |

| code | 1 GHz dB | 100 MHz dB | step dB | standing uA | parked standing uA | vsp in burst V | vsp parked V |
|---|---|---|---|---|---|---|---|
| 30 | 44.0 | 24.5 | 22.0 | 127 | 479 | 0.5825 | 0.5860 |
| 105 | 37.8 | 24.6 | 22.1 | 126 | 479 | 0.5826 | 0.5860 |

| supply | codes | rck0 delay, low code ps | rck0 delay, high code ps | range ps | covers a UI |
|---|---|---|---|---|---|
| ldo | 0 to 191 | 432.8 | 957.3 | 524.5 | yes |

## tt

Commit 43f8a4f, VDD 0.7 V, decoupling 200pF scaled by kcap, 1359.4 CPU-seconds for the bench.

| supply | code | delay ps | 1 GHz ps/mV | 100 MHz ps/mV | step ps/mV | worst ps/mV | burst drift ps | load mA |
|---|---|---|---|---|---|---|---|---|
| ldo | 30 | 397.2 | 0.015 | 0.053 | 0.054 | 0.054 | 3.68 | 0.900 |
| ldo | 105 | 554.4 | 0.017 | 0.071 | 0.074 | 0.074 | 4.83 | 0.891 |

| code | 1 GHz dB | 100 MHz dB | step dB | standing uA | parked standing uA | vsp in burst V | vsp parked V |
|---|---|---|---|---|---|---|---|
| 30 | 39.8 | 28.0 | 27.6 | 123 | 589 | 0.5823 | 0.5840 |
| 105 | 33.6 | 28.0 | 19.1 | 118 | 589 | 0.5823 | 0.5840 |
