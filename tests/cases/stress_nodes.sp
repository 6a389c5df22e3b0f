* Node waveforms with known hv stress, for tests/test_stress.tcl
* g rises to 3.3 V while d falls to -0.1 V, so g against d peaks at 3.4 V.
* s rises to 2 V at 2 us while g falls to 0.5 V, so s against g is 1.5 V.
VG g 0 PWL(0 0 1u 3.3 2u 0.5)
VD d 0 PWL(0 0 1u -0.1 2u 0)
VS s 0 PWL(0 0 1u 0 2u 2)
RG g 0 1k
RD d 0 1k
RS s 0 1k
