Logic in d_cosim
================

The first cosimulation wrapper gave the logic one 54-bit output vector. Under Icarus the whole-converter deck
stopped advancing at about 1.4 us: the shim's step function spun while the simulation thread waited, and the
run never finished. A small counter module reproduced it once more than about twenty bits of a wide vector
toggled. Under Verilator the same wrapper ran, but every bit above 31 came out on the wrong node.

The wrapper now has two output vectors of 29 and 28 bits (drive_a and drive_b), which the deck lists most
significant bit first and in declaration order. Both shims then pass every bit to its own node, checked by
driving one bit at a time, and the converter runs under Icarus as intended.
