* Static inputs of the static and model benches, in LSB (2 Vref / 1024)
* n1 to n8: both ends of the range, both signs close to zero, and inputs whose held residues are alternating bit
* patterns (0101010110, 1001010101, 0110101010, 1010101010 as c) on both polarities, so that every DAC bit of
* each side is exercised both ways. With an ideal DAC this set shows any swap of two adjacent bits' capacitors
* on either side. ne1 and ne2 are the range ends.
.param n1=-750 n2=-426 n3=-171 n4=-9 n5=7 n6=170 n7=426 n8=750
.param ne1=-763 ne2=763
