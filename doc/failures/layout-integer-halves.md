# integ1 layout: pins off the devices of integer size

The first drawing of integ1 had 12 metal1 spacing, 2 metal1 area, 24 metal2 spacing and 2 via2 spacing errors in KLayout's deck, all on the devices with W = 1 or 5 um or L = 1 um and their wires. The script finds each pin from the device's size, and Tcl's `expr` divides two integers as integers, so a width written as 1 gave W/2 = 0 and a length of 1 gave L/2 = 0. The gate straps and the source and drain pads of those devices then landed 0.5 um from the generator's contacts, short of the gate pad and against the diffusion contacts.

The script now turns W and L into doubles before it uses them, and DRC reports no error in KLayout's deck or in Magic's rules.
