# Interposer channel and DRAM end

The channel is a bench model of a 3 mm silicon-interposer route between the host pads and the DRAM
pads. It carries the dq victim between its two aggressor neighbours, the WDQS pair and the RDQS
pair. The DRAM end is a bench model of the memory's output stage and receiver load, used for reads.
Both live in `channel/` and stand outside the IP, so they have no corners, they take no `kres` or
`kcap`, and their ground is node 0.

## Cross-section

We model every line as copper over a buried ground plane, embedded in oxide.

| quantity | value | source |
|---|---|---|
| width w | 2 um | chosen |
| thickness t | 1.2 um | chosen |
| space s | 2 um | chosen |
| oxide to ground plane h | 3 um | chosen |
| oxide permittivity | 3.9 | silicon dioxide |
| loss tangent | 0.002 | assumed for deposited oxide, not measured here |
| effective resistivity | 2.00 uOhm cm | tuned, see below |

The effective resistivity is the one value tuned to meet the 2.0 dB target. It lands 16 % above bulk
copper (1.72 uOhm cm), which is in the range expected for a plated line with its barrier liner and
grain-boundary scattering. Every other value follows from the cross-section.

## Per-length values

| quantity | dq victim | aggressor or strobe line | how |
|---|---|---|---|
| R at dc | 8.33 ohm/mm | same | rho/(w t) |
| R at 4 / 10 / 20 / 40 GHz | 8.38 / 8.61 / 9.29 / 10.96 ohm/mm | same | skin ladder below |
| L, external | 0.319 nH/mm | 0.314 nH/mm | from the capacitance matrix in air |
| L, internal at dc | 0.036 nH/mm | same | skin ladder below |
| C to ground | 105.4 fF/mm | 122.9 fF/mm | Sakurai-Tamaru, C1 term |
| C to each neighbour | 17.5 fF/mm | 17.5 fF/mm | Sakurai-Tamaru, C2 term |
| total C | 140.4 fF/mm | 140.4 fF/mm | |
| G at 4 GHz | 5.3 uS/mm | 6.2 uS/mm | omega C tan(delta), ground capacitance only |
| coupling k, neighbours | 0.126 | 0.125 within a strobe pair | |
| coupling k, ag1 to ag2 | 0.016 | | |
| lossless Z0, tpd | 47.7 ohm, 6.69 ps/mm | | sqrt(L/C), sqrt(LC) |

The ground and coupling capacitances come from the formulas of T. Sakurai and K. Tamaru, *Simple
formulas for two- and three-dimensional capacitances*, IEEE Transactions on Electron Devices, 1983
(the line among neighbours over a plane, C = C1 + 2 C2). With W/H = 0.67, T/H = 0.4 and S/H = 0.67
they give C1 = 3.05 and C2 = 0.51 in units of the oxide's permittivity. Each aggressor and each strobe
line has a quiet line on its far side, held at ac ground, whose C2 is folded into its ground
capacitance. All lines therefore carry the same total capacitance.

The dielectric is taken as homogeneous, so the inductance matrix is mu0 eps0 times the inverse of the
capacitance matrix computed in air (C. R. Paul, *Analysis of Multiconductor Transmission Lines*, the
chapter on per-unit-length parameters in a homogeneous medium). The mutual inductances are written as
K elements between neighbours and between the two aggressors.

The resistance follows the skin depth delta = sqrt(2 rho/(omega mu0)) (D. M. Pozar, *Microwave
Engineering*, section 1.7), which is 1.1 um at 4 GHz. We use the internal impedance
Z = Rdc sqrt(1 + j omega/omega_s), whose real part starts at the dc resistance and tends to the
surface resistance rho/(delta P) over the perimeter P = 2(w + t). That sets f_s = 18 GHz, so the
line is resistance-dominated at 4 GHz and R rises as sqrt(f) above about 20 GHz. The impedance is
realised as four parallel branches (one resistor and three series R-L branches), after S. Kim and
D. P. Neikirk, *Compact equivalent circuit model for the skin effect*, IEEE MTT-S International
Microwave Symposium Digest, 1996. The branches were fitted by non-negative least squares, and they
match the target within 0.7 % up to 140 GHz.

Dielectric loss is a constant loss tangent, carried by four R-C Debye branches a decade apart (0.1,
1, 10 and 100 GHz) in parallel with each ground capacitance. This is the wideband Debye model of A. R.
Djordjevic et al., *Wideband frequency-domain characterization of FR-4 and time-domain causality*,
IEEE Transactions on Electromagnetic Compatibility, 2001. The fitted tangent stays within 6 % of 0.002
from 100 MHz to 40 GHz, and the capacitance is exact at 4 GHz. At 0.002 the oxide adds less than
0.01 dB over 3 mm. The coupling capacitors are lossless.

The ground plane's own resistance is neglected, as is the coupling between the dq group and the strobe
pairs.

## Structure

The line is 20 sections of 150 um. The edges are about 30 ps and a section's LC delay is 1 ps, so the
ladder's cut-off lies far above 40 GHz. Each section places half of its shunt elements at either end.

| subcircuit | contents |
|---|---|
| interposer_skin | one section's series resistance: a 12 ohm resistor and three R-L branches, 1.25 ohm at dc |
| interposer_oxide | one line's ground capacitance at one end of a section, with its Debye branches |
| interposer_dq_section | three coupled lines (ag1, dq, ag2): external L with K, skin, oxide, coupling capacitors |
| interposer_pair_section | two coupled lines of a strobe pair, same cross-section |
| interposer_line | 20 sections of each group, no pads |
| interposer | interposer_line with 150 fF of pad and ESD capacitance on each of the 14 ends |

The ports of `interposer_line` and `interposer` are the same, host side first.

| port | side | line |
|---|---|---|
| dq_h, dq_d | host, DRAM | dq victim |
| ag1_h, ag1_d | host, DRAM | aggressor on one side of dq |
| ag2_h, ag2_d | host, DRAM | aggressor on the other side |
| wt_h, wc_h, wt_d, wc_d | host, DRAM | WDQS true and complement |
| rt_h, rc_h, rt_d, rc_d | host, DRAM | RDQS true and complement |

The order in the port list is `dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d
rc_d`. A deck must drive or terminate every end, because an open aggressor reflects its crosstalk.

## DRAM end

`dram_io data en pad vddq` is the DRAM's output stage for reads.

| port | direction | use |
|---|---|---|
| data | in | bit to send, a PWL node at 0 or vddq with edges of 5 ps or less |
| en | in | drives the pad when above vddq/2, otherwise the output is off (1 Gohm) |
| pad | in/out | the DRAM-side pad, connected to an `interposer` DRAM-side port |
| vddq | in | the corner's supply, which sets the enable threshold |

The output is an ideal copy of data, shaped by two equal poles of 8.93 ps to a 30 ps 10-90 edge,
behind 40 ohm and a voltage-controlled switch of 0.01 ohm on and 1 Gohm off. Because the output level
follows data, the bench sets the high level by driving data at the corner's vdd. The DRAM's receiver
adds 50 fF (input buffer gates and local wiring) at the pad, on top of the 150 fF pad capacitance in
the interposer model. Write sampling on WDQS edges is left to the lane's analysis and is not built here.

## Verification

`benches/channel.py` is the signoff bench `channel` (no corners, no cells). It runs these ngspice decks
on the bench models alone.

- An ac sweep from 10 MHz to 40 GHz (60 points a decade) of `interposer_line` in a 50 ohm system. The
  victim is driven through 50 ohm and loaded by 50 ohm, and every other end is terminated in 50 ohm.
  S21 is twice the far-end voltage.
- A transient of the same system driven by a 125 ps pulse (width at 50 %) with raised-cosine edges of
  50 ps (30 ps 10-90). The bench compares it with the inverse FFT of S21 times the pulse's analytic
  spectrum, over 0.1 to 0.8 ns. The transform is first checked on an ideal 20 ps delay, which must
  return half the pulse within 1 % of its height.
- A transient in which ag1 steps (30 ps 10-90) and, 2 ns later, dq steps. It gives the crosstalk
  peaks at both victim ends as a percent of the aggressor's settled far-end step, the delay from the
  source's midpoint to the far end's 50 % point, and the dc resistance from the settled levels.
- The input admittance at 100 MHz with the far end open and the other lines grounded, for the line's
  capacitance.
- `dram_io` alone: the 10-90 edge at an unloaded pad, the output resistance into 40 ohm, and the pad
  disturbance while disabled.

Results of `signoff sim signoff/hue_strobe.toml channel --corner tt` (ngspice 45, bench models, no
transistors):

| figure | value | meaning |
|---|---|---|
| il_4ghz_db | 2.000 dB | insertion loss of dq at 4 GHz, pads excluded (target 2.0 +- 0.1) |
| pulse_rms_err_pct | 0.11 % | transient against IFFT of S21, rms over 0.1-0.8 ns, of the peak |
| pulse_peak_err_pct | 0.43 % | difference of the two peaks, of the peak |
| fext_pct | 1.71 % | far-end crosstalk peak from one aggressor step |
| next_pct | 6.22 % | near-end crosstalk peak from the same step |
| delay_ps | 21.3 ps | line delay, pads excluded |
| rdc_ohm | 25.0 ohm | dc resistance of dq |
| cap_ff | 423 fF | capacitance of dq, pads excluded (the pads add 300 fF) |
| dram_edge_ps | 30.5 ps | DRAM output 10-90 at its own pad (50 fF) |
| dram_rout_ohm | 40.0 ohm | DRAM output resistance |
| dram_hiz_uv | 0.35 uV | pad disturbance with the output disabled |

The transient and the inverse FFT of the ac data agree to 0.11 % rms and 0.43 % at the peak. The
remaining difference is a ripple of about 1 mV on the pulse's flat top, which comes from cutting the
spectrum at 40 GHz. The group delay of S21 between 1 and 8 GHz is also 21.3 ps, against 20.1 ps from
sqrt(LC) alone. The difference is the internal inductance and the resistance.

![|S21| of the dq line](img/channel_loss.png)

The loss is nearly flat. The 25 ohm series resistance alone gives 1.94 dB against 50 ohm ports at
dc. Skin effect and the mismatch between the line and the ports add 0.06 dB by 4 GHz, 0.5 dB by
20 GHz and 1.1 dB by 40 GHz. In the lane the
ends are a 40 ohm driver and an unterminated receiver, so the pad capacitances and the line's
resistance shape the edges more than the frequency-dependent loss does. The far-end crosstalk is
small and positive because the oxide is homogeneous, so inductive and capacitive coupling nearly
cancel.

The plot is made from the same ac deck by `python3 benches/channel.py --plot docs/img/channel_loss.png`.
