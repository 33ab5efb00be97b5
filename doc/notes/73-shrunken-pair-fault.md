# 73 Shrunken pair fault short of the resolution limit

The planted fault tests/faults/shrunken_pair.patch moves the decimal point of the input pair's width, from 952.8 to 95.28 um. On the drawn core at ss_hot it raised the transconductor's input noise at 85 kHz from 13.9 to 20.1 nV/rtHz and took Gm from 320 to 239 uS, and precise_rms_deg rose from 0.123 to 0.160 degree, under the 0.2 degree limit. At ff_hot it read 0.101 degree. The thermopile's 10.5 nV/rtHz at 125 C adds to both, so a tenfold smaller pair raises the total noise by only 30 percent.

A slip of two places (9.528 um) would give sixteen fingers of 0.6 um, which layout/menta_gm.py cannot draw (three tracks do not fit across a finger), so make gds fails and the fault would be a crash rather than a catch. The fault entry stays as planned, and its item stays open until a shrunken pair that can be drawn moves the resolution past the limit.
