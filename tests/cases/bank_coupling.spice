* Extracted bank for the wiring share: one unit's fringe 0.7 fF, bit k's
* bottom plate with 2^k units and 0.1 fF of wiring to in, four fixed units
* and 0.5 fF of wiring from in to a; sample and strobe couple to in and gate
.subckt front in gate a bottom0 bottom1 bottom2 bottom3 sample strobe
C0 in bottom0 0.8f
C1 in bottom1 1.5f
C2 in bottom2 2.9f
C3 in bottom3 5.7f
C4 in a 3.3f
C5 in sample 0.02f
C6 gate sample 0.01f
C7 in strobe 0.025f
.ends
