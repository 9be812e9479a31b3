# Input pair headroom at ss

With a pfet_01v8 input pair the tail source was left with only 51 mV across it at ss, 1.62 V and 0 C, so it ran in triode although gain and margin still passed. The threshold of that device at the slow corner and 0 C puts the common source near 1.57 V for an input common mode of 0.671 V. The input pair is now pfet_01v8_lvt with its body tied to the common source, which leaves 0.50 V across the tail at ss.
