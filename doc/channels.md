# Channels

The lane drives two channels that are the project's own models, a long one (35 cm of FR4 with two vias and a connector) and a short one (a package and 5 cm of board to a module connector). No compliance with any standard is claimed for them. They are generated from the parameters below by `voltlaunch/channels.py`, and `make channels` writes `build/channels/chan_long.spice`, `chan_short.spice` and the Touchstone files `chan_long.s4p`, `chan_short.s4p`. Nothing in `build/channels` is committed.

## Ladder

Each channel is a coupled differential RLGC ladder between the ports `INP INN` (pads at the driver) and `OUTP OUTN` (pads at the far end), with ground on node 0. It uses only R, L, C and K elements. Every section has an inductor per line, coupled by a K element, a capacitor from each line to ground and one between the lines. The odd and even mode impedances and permittivities set these values.

Loss sits on every third section, which carries the loss of its group of three:

- the DC resistance of the copper in series,
- four parallel R-L branches in series with each line for the skin effect, fitted to (1+j) sqrt(f) from 50 MHz to 10 GHz within 5%,
- three series R-C (Debye) branches from each line to ground for the dielectric, fitted to a flat loss tangent from 100 MHz to 10 GHz within 5%.

We lump the loss this way to keep the transient cost down. The plain inductance and capacitance of a lossy section give up what its branches add at 1.25 GHz, so the impedance stays even along the line. Compared with loss on every section, the pulse response at 400 ps changes by 0.5% of its peak on the long channel. The lumps 85 ps apart make a Bragg band near 5.7 GHz, so the long channel's SDD21 stops falling at about 5 GHz, more than 30 dB down.

Sections are short enough that the LC cutoff of a section, 1/(pi sqrt(LC)), is at least 11 GHz in both modes. Vias, the ball and the connectors are a pi of half their capacitance, a coupled series inductor and the other half. Each of the four pads has 200 fF of pad and ESD capacitance to ground as a plain capacitor inside the subcircuit.

## Fit

The skin resistance `r_skin` of every line in a channel is scaled by one factor, found by root search, until SDD21 of the whole ladder (pads, vias and connector included, 100 ohm differential reference) meets the target at 1.25 GHz. The run behind the tables below gave a factor of 1.0167 on the long channel and 0.9997 on the short one.

The loss is mostly in the copper. At 1.25 GHz the dielectric accounts for about 1.6 dB of the long channel's 14 dB. The skin resistance this needs (356 ohm/m per line at 1 GHz) stands for a narrow, rough trace.

## Parameters

Values are per line and per metre. Z diff is twice the odd-mode impedance and Z comm half the even-mode impedance, both at 1.25 GHz.

| Line | Channel | Length | Z diff | Z comm | er odd / even | r_dc | r_skin at 1 GHz, fitted | tan delta | Sections |
|---|---|---|---|---|---|---|---|---|---|
| msa, microstrip | long | 15 mm | 100 ohm | 31 ohm | 2.9 / 3.3 | 8 ohm/m | 355.9 ohm/m | 0.02 | 4 |
| sla, stripline | long | 140 mm | 100 ohm | 29 ohm | 4.0 / 4.0 | 8 ohm/m | 355.9 ohm/m | 0.02 | 33 |
| slb, stripline | long | 180 mm | 100 ohm | 29 ohm | 4.0 / 4.0 | 8 ohm/m | 355.9 ohm/m | 0.02 | 42 |
| msb, microstrip | long | 15 mm | 100 ohm | 31 ohm | 2.9 / 3.3 | 8 ohm/m | 355.9 ohm/m | 0.02 | 4 |
| pkg, package trace | short | 20 mm | 90 ohm | 27.5 ohm | 3.5 / 3.5 | 40 ohm/m | 899.8 ohm/m | 0.015 | 5 |
| ms, microstrip | short | 50 mm | 100 ohm | 31 ohm | 2.9 / 3.3 | 8 ohm/m | 349.9 ohm/m | 0.02 | 11 |

The package trace keeps loss on every section, because its skin branches' inductance is too large a share of the line's to lump it.

| Discontinuity | Channel | L per line | Coupling k | C per line |
|---|---|---|---|---|
| via1, via2 | long | 0.3 nH | 0.2 | 0.45 pF |
| conn (connector) | long, short | 1.0 nH | 0.25 | 0.3 pF |
| ball (ball and via) | short | 0.4 nH | 0.15 | 0.4 pF |

The order from driver to far end is pad, msa, via1, sla, conn, slb, via2, msb, pad on the long channel and pad, pkg, ball, ms, conn, pad on the short one.

## Results

These come from `python3 -m voltlaunch.channels --out build/channels --timing` and from `tests/test_channels.py`. The transient is a 160 ns PRBS7 stream at 2.5 Gb/s with 50 ps edges from 50 ohm per side into 100 ohm differential, run on the channel alone with `num_threads=1`.

| Figure | Long | Short |
|---|---|---|
| Elements in the subcircuit | 1393 | 384 |
| SDD21 at 1.25 GHz, Python (section ABCD) | -14.000 dB | -4.000 dB |
| SDD21 at 1.25 GHz, ngspice AC | -14.000 dB | -4.000 dB |
| Transient CPU, 10 ps maximum step | 7.5 s | 1.7 s |
| Transient CPU, 2 ps maximum step | 35.7 s | 8.6 s |

The long channel's pulse response for a 400 ps pulse with 20 ps edges, from an ngspice transient at 1 ps steps, matches the inverse FFT of the ladder's own response within 0.013% of its 195 mV peak (1 V source, 50 ohm per side). The short channel with 30 ohm per side is within 0.02%. The test allows 0.2%. Trapezoidal integration and the wrap-around of the 64 ns FFT window account for the error we see, while shifting the transient by a single 1 ps sample already gives 0.4% on the long channel.

![SDD21 of both channels](plots/channel_loss.png)

`make channel-plot` redraws the plot.

## Use from Python

| Function | Returns |
|---|---|
| `build(name, out_dir)` | path of `chan_<name>.spice`, and writes `chan_<name>.s4p` beside it |
| `sdd21(name, freqs)` | complex SDD21 of the generated ladder, from its section ABCD matrices |
| `pulse_response(name, ui, source_resistance=50, amplitude=1, edge=0, step=ui/64, span=64 ns)` | time and far-end differential voltage for a one-UI trapezoid pulse into 100 ohm differential, by inverse FFT |
| `transfer(name, freqs, source_resistance)` | far-end differential voltage over source differential voltage |

An unknown channel name raises `KeyError`.
