======================
Aldtick design notes
======================

1. Ring stage topology
======================

Two stages were compared with the same pull-up, switch, 12 um / 2 um source
and 37.5 fF cap_cmim load, fed from an ideal 1 uA reference so that only the
stage differs. The direct stage is read by the next starved inverter. The
buffered stage is read by a current-limited inverter, followed by a plain
inverter. Both benches are in ``bench/design`` and run with
``make topology`` (typical process).

The level at which the reader of a starved node switches is shown in the
following table (``trip_point.sp``).

======  ==============  ================
vdd     direct stage    buffered reader
======  ==============  ================
2.4 V   1.453 V         1.080 V
3.0 V   2.049 V         1.315 V
3.6 V   2.647 V         1.559 V
======  ==============  ================

The direct stage switches about 0.95 V below vdd, because its PMOS is far
stronger than the starved pull-down. The falling node therefore only has to
discharge a nearly constant 0.95 V, and its fall delay hardly depends on the
supply. The buffered reader switches near 0.44 vdd, so its fall delay grows
with vdd.

The single-ring frequency against supply is shown in the following table
(``ring_supply.sp``, MHz).

=====  ========  ========  ========  ========  ========  ========
vdd    direct    direct    direct    buffered  buffered  buffered
       -40 C     27 C      85 C      -40 C     27 C      85 C
=====  ========  ========  ========  ========  ========  ========
2.4 V  20.349    20.269    20.241    19.847    19.656    19.425
2.7 V  19.752    19.592    19.500    18.022    17.962    17.835
3.0 V  19.460    19.205    19.037    16.467    16.482    16.421
3.3 V  19.215    18.899    18.679    15.171    15.220    15.196
3.6 V  19.048    18.691    18.448    14.096    14.152    14.146
=====  ========  ========  ========  ========  ========  ========

From a constant current the direct ring moves +5.5 % / -2.7 % about its 3.0 V
value at 27 C, and the buffered ring +19.3 % / -14.1 %. The direct cascade was
kept. It is also the smaller stage and draws no current in a reader.

2. Supply coefficient of the stage current
==========================================

The direct ring from a constant current runs faster at low supply, so a stage
current that rises slightly with vdd flattens it. The mirror chain gives such
a rise by itself, through the output conductance of its devices. Measured on
the whole trim chain with an ideal bias, the vbn current rose 6.7 % from
3.0 V to 3.6 V (a supply exponent of about 0.36) with 2 um PMOS mirrors.

The first chain used 1 um ring sources and 2 um PMOS mirrors. Its frequency
at code 15 moved -5.2 % / +7.9 % over 2.4 V to 3.6 V. A 2 MOhm rhigh branch
from vdd into the bank was meant to add the deliberate coefficient, but its
length was entered in metres, so it carried no current and the slope was the
chain's own. Lengthening the PMOS mirrors to 8 um changed it little
(-5.0 % / +7.6 %). The cause was the 1 um ring source, whose channel-length
modulation adds a coefficient as the middle node follows vdd. With 2 um ring
sources and a 1 um pull-up in place of 2 um the chain moved -0.3 % / +1.9 %
(typical, 27 C, exploration runs on a hand netlist of the chain with an
ideal bias). The branch was left out, since the chain already carries
slightly more coefficient than the ring needs. The figures at every corner and both temperature ends come from
the supply bench.

3. Trim ratio
=============

A linear DAC only reaches a span of about 1.5 in frequency with steps under
2 %. The trim current is instead the ratio (65 + code) / (96 - code): the DAC
adds code units to the PMOS mirror's input, and the mirror's NMOS bank loses
the same number of units, switched by the inverted code. Every step is then
about the same fraction. Measured at typical, 27 C and 3.0 V on the
exploration netlist, f(0) was 15.64 MHz and f(23) 23.54 MHz at the first ring
size, with steps of 1.8 % at 7/8, 15/16 and 23/24.

A first version built the code legs as single wide devices and the base as
narrow units. Its frequency fell from code 15 to code 16, because a wide
device and a group of narrow ones of the same total width do not carry the
same current. The legs are now repeated units and the base legs are
multi-finger devices of the same unit width, after which every step was
positive.

4. Bias temperature coefficient and trim span
=============================================

The bias current goes as n Vt ln(8) / R, with R a series rppd and rsil
resistor whose mix sets the temperature coefficient. The runs below were made
with ``signoff sim`` on the schematic netlists.

The first mix had about +1500 ppm/K. After a trim at 27 C the drift bench at
typical gave 15.137 MHz at -40 C, 15.814 MHz at 27 C and 16.471 MHz at 85 C, a
drift of 4.28 %. The calibrate bench then locked at code 14 (16.146 MHz) at
typical and at code 30 (15.992 MHz) at ss_cold, but railed at code 0 at
ff_hot with 17.681 MHz, an error of 10.5 %. The cause is the span. The fall
delay goes as R C over the bias current, so the bcs resistor and capacitor
corners and the hot bias current all push ff_hot fast, and a positive
temperature coefficient adds to the spread at both locked corners.

The mix was moved to about 0 ppm/K (rppd 36 um, rsil 4200 um). The drift
bench at typical then gave 16.752 MHz at -40 C, 15.982 MHz at 27 C and
15.702 MHz at 85 C, a drift of 4.82 %, so the ring alone runs faster when
cold and a mix near +750 ppm/K would centre the drift. The supply bench trims
at each corner and temperature end. It found code 11 and 15 at typical
(-40 C and 85 C), 25 and 28 at ss, and railed at code 0 at ff at both ends,
with 17.44 MHz (-40 C) and 16.24 MHz (85 C) at code 1. The spread from ff at
-40 C to ss at 85 C needs about 33 codes, more than the 31 that steps under 2 %
can give. The zero coefficient was kept because it narrows the spread at the
locked corners (ss at -40 C, ff at 85 C), and the ring load was raised from
37.5 fF to 40.6 fF to move typical towards the middle of the range.

The remaining spread comes from the resistor (rsil 6.02 to 7.98 ohm/sq), the
MIM capacitor (plus or minus 10 %) and the PMOS threshold, which sets the
0.95 V that a node must fall before the next stage switches. Closing the
corners needs a smaller spread, not a larger span, since the step limit fixes
the span at about 1.02 to the power 31.

5. Corner and mismatch results at the first full run
=====================================================

The full ``signoff run`` on commit 3963d62 met every calibrate row. The
calibrated codes were 18 at tt, 30 at ss_cold and 1 at ff_hot, so the range
fits the locked corners with one code to spare at each end. The eight
mismatch samples at tt locked at codes 13 to 22, a spread of about 9 % in
frequency from mismatch alone, which would rail the slow corner if it came on
top of it. Sample 5 locked 1.97 % low at code 15, so its step from 15 to 16
was at least that large. Both point at the trim DAC and bias units, whose
current density is low, and belong to the corner and mismatch work together
with the trim_step row.

The supply deviation missed its 5 % limit at ff: 7.77 % at -40 C with the
search railed at code 0, and 5.08 % at 85 C. At ff the frequency rises with
the supply (15.27 MHz at 2.4 V to 17.27 MHz at 3.6 V at -40 C), so the stage
current carries more supply coefficient than the faster ring needs there.

6. Simulation time
==================

The first calibrate deck stepped at 0.2 ns with reltol 1e-4 and ran to a fixed
32.5 us. One run at typical took about 32 CPU minutes, with 29,500 accepted
time points for the first 3 us. The deck now steps at 1 ns with the default
tolerance, uses gear integration, and stops 1.5 us after lock. On the first
3 us this cut the CPU time from 184 s to 85 s with the machine loaded.
