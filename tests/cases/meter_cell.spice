* Cell for the ammeter: two channels and a 10 uA source into nsrc, which
* drains through 1 kOhm. X2 lists nsrc as its drain, as an extraction may.
.subckt bias vdd vss
X1 vdd vdd nsrc vss test_nfet w=2 l=1
X2 nsrc vdd
+ vdd vss test_nfet w=2 l=1
X3 vdd nsrc vss vss test_nfet w=2 l=1
I1 vdd nsrc 10u
R1 nsrc vss 1k
C1 nsrc vss 1f
.ends bias
.subckt other nsrc
X1 nsrc nsrc 0 0 test_nfet w=2 l=1
.ends other
