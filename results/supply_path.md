# Strobe-path delay against supply noise

Written by `make supply-path` (benches/supply_path.py, its --record step) from `signoff sim benches/supply_path.toml supply_path` at ss, tt, schematic, written 2026-12-21 20:03 UTC.
The supply of the slice carries nothing, a 10 mV sine at 1 GHz, a 10 mV sine at 100 MHz over one period, or a 10 mV step down. Each figure is the largest change of the delay from the host-pad RDQS crossing to the rck rise it makes, against the quiet deck's same edge, over 10 mV. The DRAM drivers sit on their own quiet supply. The regulated path runs on strobe_ldo from a quiet 0.58 V bench reference with a bench decoupling capacitance.

## ss

Commit 7bf14ed, VDD 0.665 V, decoupling 200pF scaled by kcap, 2888.2 CPU-seconds for the bench.

| supply | code | delay ps | 1 GHz ps/mV | 100 MHz ps/mV | step ps/mV | worst ps/mV | burst drift ps | load mA |
|---|---|---|---|---|---|---|---|---|
| plain | 30 | 425.2 | 0.666 | 0.936 | 0.945 | 0.945 | 0.15 | 1.072 |
| plain | 105 | 600.0 | 0.645 | 1.258 | 1.283 | 1.283 | 0.25 | 1.063 |
| ldo | 30 | 513.9 | 0.010 | 0.111 | 0.145 | 0.145 | 15.25 | 0.703 |
| ldo | 105 | 720.3 | 0.046 | 0.147 | 0.197 | 0.197 | 20.13 | 0.689 |

| code | 1 GHz dB | 100 MHz dB | step dB | standing uA | parked standing uA | vsp in burst V | vsp parked V |
|---|---|---|---|---|---|---|---|
| 30 | 46.6 | 24.1 | 20.4 | 121 | 100 | 0.5860 | 0.5933 |
| 105 | 37.6 | 24.3 | 20.5 | 120 | 100 | 0.5862 | 0.5933 |

| supply | codes | rck0 delay, low code ps | rck0 delay, high code ps | range ps | covers a UI |
|---|---|---|---|---|---|
| plain | 0 to 191 | 354.5 | 800.9 | 446.4 | yes |
| ldo | 0 to 191 | 424.4 | 941.4 | 517.0 | yes |

## tt

Commit not recorded by the run, VDD 0.7 V, decoupling 200pF scaled by kcap, 2654.7 CPU-seconds for the bench.

| supply | code | delay ps | 1 GHz ps/mV | 100 MHz ps/mV | step ps/mV | worst ps/mV | burst drift ps | load mA |
|---|---|---|---|---|---|---|---|---|
| plain | 30 | 294.7 | 0.518 | 0.627 | 0.640 | 0.640 | 0.20 | 1.112 |
| plain | 105 | 417.8 | 0.578 | 0.831 | 0.856 | 0.856 | 0.37 | 1.102 |
| ldo | 30 | 393.7 | 0.012 | 0.081 | 0.094 | 0.094 | 10.32 | 0.781 |
| ldo | 105 | 549.7 | 0.013 | 0.109 | 0.126 | 0.126 | 13.26 | 0.768 |

| code | 1 GHz dB | 100 MHz dB | step dB | standing uA | parked standing uA | vsp in burst V | vsp parked V |
|---|---|---|---|---|---|---|---|
| 30 | 43.3 | 24.7 | 22.8 | 147 | 118 | 0.5851 | 0.5925 |
| 105 | 43.6 | 24.7 | 22.8 | 146 | 118 | 0.5852 | 0.5925 |
