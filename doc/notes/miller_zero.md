# Nulling resistor placement

The first nulling resistor was a res_high_po_0p35 of about 2 kOhm. That put the left-half-plane zero near 35 MHz, below the output pole. The loop gain flattened above 10 MHz and crossed 0 dB at 35 MHz with a reported margin above 100 deg, while its phase went past -180 deg at 300 MHz, only 14 dB below unity. The resistor is now a res_high_po_1p41 of about 740 Ohm, which puts the zero near the output pole. The follower then crosses over at 21 to 33 MHz with a phase margin of 62 to 66 deg.
