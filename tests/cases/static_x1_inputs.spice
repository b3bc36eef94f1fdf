* Static inputs of the x1 static bench, in LSB (2 Vref / 1024)
* n1 to n8 span +-0.58 V: both ends, both signs close to zero, and inputs whose x1 search words are alternating
* bit patterns (0101010110, 0110101010, 1001010101, 1010101010 as c, c = 511 + input).
* s1 to s6 sit around mid-scale, where the shift unit's half LSB decides whether 768 is one LSB wide.
* ne1 and ne2 are inside the search's reach at the lowest alpha (+-506.4 LSB) at every corner; the clip inputs
* are +-0.7 V, beyond it.
.param n1=-495 n2=-169 n3=-85 n4=-9 n5=7 n6=86 n7=171 n8=495
.param s1=-1.5 s2=-0.9 s3=-0.3 s4=0.3 s5=0.9 s6=1.5
.param ne1=-505 ne2=505
.param vclip=0.7
