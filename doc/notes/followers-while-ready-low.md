# Output devices while READY is low with the bias partly present

The READY clamps were long and weak on purpose, so that the small-signal operating points converge (see the note on the operating-point budget), and they held the output gates only while nothing drove them. With the bias partly present, below READY's supply threshold or with IREF below the reference detector's trip, the tails ran and the followers M12 and xp12 drove both gates against the clamps. The partial_bias bench on that circuit (`signoff sim`, output stage extracted) read the larger device current while READY was low at 123 to 302 µA over the five corners, with the peaks of the VDD ramp at 28 to 199 µA near READY's threshold and those of the IREF ramp at 123 to 302 µA, mostly in M32, at 4.9 to 7.1 µA of IREF.

The followers now lose their supply while READY is low. The gate of M12's cascode xn12c is READY instead of VDD, and that of xp12's cascode xp12c is READYB instead of VSS, so neither follower can lift its output gate off its clamp, and the clamps stay as they were for leakage alone. Nothing changes while READY is high, since READY is then at VDD and READYB at VSS, the levels the two gates had before.

Cutting the followers was not enough on its own, because READY chattered at its supply threshold and each fall back caught both devices at their working current (see the note on READY chatter). With the detector's hysteresis as well, the row reads the figures of the README at every corner.
