# Feedback polarity in the OTA testbench

The first ota1 testbench returned each output to the input on the same side, which is positive feedback because inp drives outp without inversion. The hold copy latched at ss and ff, and at tt the balanced but unstable solution read a phase margin of -106 degrees. The integrating and feedback capacitors now cross from outn to inp and from outp to inn, as in the integrators.
