# Zero-current state of the bias cascodes

The first bias circuit fed the NMOS diode through a PMOS copy cascoded from the shared cascode gate, and that gate was pulled down by an NMOS sink mirrored from the same diode. On a slow supply ramp the loop stayed in its state with no current, so READY stayed low all the way up and rose only on the falling part of the ramp, although the operating point with the ideal reference sink looked correct. The feed to the NMOS diode is now a plain copy driven by the IREF diode alone, so the cascode gate always follows the reference current and no loop can hold the block off.
