# vco bench reads its frequencies while the tail bias still moves

## What failed

A shorter oscillator point was tried, started by a larger kick so that the measuring window could open earlier. No kick and window held the frequency within 0.1 MHz of the vco bench's own figure at every point tried. Runs of the bench's point deck past 4.05 ns then showed that the bench's window (2.2 to 4.0 ns) is not settled either. All runs were on the extracted core at slow, each a copy of the bench's point deck run by hand.

| point | 2.0 to 3.0 ns | 3.0 to 4.0 ns | 10.5 to 11.5 ns |
|---|---|---|---|
| band 3, 0.533 V | −0.59 MHz | +0.37 MHz | +2.47 MHz |
| band 3, 0.533 V, −40 °C and 1.26 V | −1.26 MHz | +0.72 MHz | +2.59 MHz |
| band 7, 0.84 V | −0.18 MHz | +0.08 MHz | +2.34 MHz |
| band 0, 0.30 V | −0.35 MHz | +0.25 MHz | +1.08 MHz |

Each value is the frequency over that span less the bench's figure for the point. Over the same time the swing falls by about 2 % (band 3 at 0.533 V: 0.923 V in the window, 0.902 V at 11 ns).

A kick of 4 mA or 10 mA instead of 1 mA moved the figure in the bench's own window by up to 0.52 MHz. With either kick, every 1.8 ns window that opened between 0.6 and 1.5 ns read at least one of the four points more than 0.1 MHz off the bench's figure, by −2.4 to +2.4 MHz with 4 mA and −4.0 to −0.1 MHz with 10 mA.

## Cause

The varactor gates' mean bias settles within 2 mV by 3 ns. The core's ibias node does not: its mean falls by 3.6 mV from the window to 11 ns, and is still falling there. The tail current, and with it the swing, falls with it, and the frequency rises. The node carries the gates of both wide tail devices and is fed by the small diode, so a time constant near 10 ns is plausible.

## Status

The window is kept, so the figures stay comparable with every earlier run, and the comment at WINDOW_NS in the vco bench says what it reads. The frequency figures read up to 2.6 MHz below the settled tank, which every oscillator row can absorb. Reach, drift and overlap are differences of points read the same way, and their bias is smaller. A settled reading needs runs of about 12 ns, three times the present cost.
