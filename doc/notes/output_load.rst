Outputs into a capacitive load
==============================

With 5 pF in parallel with 10 kOhm on every output, the notch fell to about
22 dB and moved 2.5 to 3.2% below the band-pass peak, and HP peaked by up to
6.5 dB at ff.

Cause
-----

The outputs were the W nodes of the four CFOAs, inside the filter loop. The
W follower's output resistance (about 350 Ohm) and the load capacitance lag
BP and LP by about 3 degrees at 5 MHz, which moves f0 and opens the notch.
Runs with 5 pF on one output at a time showed that BP and LP carry the whole
effect and HP and BR only the peaking.

A series rppd of about 260 Ohm on each pin was tried first. It damped the
peaking (1.65 dB at ff) but left the notch at 22 to 25 dB, because at 5 MHz
the load current through Rw is almost the same with or without it.

Fix
---

Each pin is driven by its own buffer, outbuf, a quarter-scale copy of the
CFOA's Z to W diamond driven from that CFOA's Z node and biased from its
IBP and IBN lines, with the 260 Ohm rppd after it. The loop nodes now carry
no external load. Because the buffer copies the W stage, the pin keeps the
loop's DC level. Its fourfold output resistance, about 1.2 kOhm, with the
rppd and the 10 kOhm load gives LP the same gain as the internal LP follower
into its two summing resistors. R1 was re-centred (r1_l 24.9 um) and cf_w
lowered to 16 um, which places the notch about 1% below the band-pass peak
with 1 pF and about 1% above it with 5 pF. The buffers add about 0.24 mA,
and in PD their output devices are held off, so the pins float.
