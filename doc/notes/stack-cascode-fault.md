# Planted stack-cascode fault no longer caught

The planted fault cascode_gate_on_stack gave xn6c and xp6c their gates from the stacks they feed, which once held both output devices off after power-up. Once the stack-feed copies were cascoded from nbias and pbias (see the note on the supply after the trim), the same two-line slip no longer did: the dip bench at ss_cold on the patched copy (`signoff sim`, output stage extracted) still trimmed to 405.9 µA. xn9c, now cascoded from nbias instead of being a diode on nstack, no longer sinks the stack's start-up current, so the loop through xn6c leaves its zero-current state.

The fault now gives all four stack-feed cascodes, xn6c, xn9c, xp6c and xp9c, their gates from their stacks, which is the slip a designer makes when matching the copies' drains by a replica of the stack. On the same bench the patched copy reads 0 µA with DONE high, so the row iq_calibrated_ready_dip catches it.
