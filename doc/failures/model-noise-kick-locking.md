# model: charge kicks locking to the ring

The model bench at ss, wire = 1 (band 29, 0.315 V) read a phase step of −0.11 to −0.15 rad per fC at every kick, all of one sign, with 2 fC kicks whose phase moved on by 1/24 of a cycle each; at wire = 2 the same run read −0.09 to +0.14 rad per fC. The ring's period was 163 ps after every kick and 156.5 ps elsewhere.
Cause: a 2 fC kick at the right phase delays the ring by about 6.5 ps, exactly the 1/24 of a cycle by which the next kick was scheduled later, so every kick after the first landed at that phase. The kick also moved a1 by about a third of the supply at ss, well beyond small signal.
Fix: each kick lands a golden-ratio fraction of a cycle (0.618) after the one before, far more than any kick moves the ring, and carries 1 fC. At tt, wire = 1, 0.5 fC and 1 fC give the same ring white jitter (1.165 ps), and 2 fC read 9% low.
