# d_cosim output wider than 32 bits

The first logic wrapper had one 38-bit output vector, as the port-order rule suggests. The Verilator shim that vlnggen compiles tests each output bit with `1 << i` on an int, so bits 31 and up of a 64-bit port read the wrong bit. The outputs were split into a 6-bit and a 32-bit vector. Verilator lists 8-bit ports ahead of 32-bit ones in the generated model, so the 6-bit vector is declared first, and its bits come first in the bridge.
