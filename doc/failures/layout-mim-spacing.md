# integ1 layout: MIM units too close to their neighbours

The first capacitor rows stood 0.6 um apart, and Magic reported 3,309 capm.11 errors. Rule capm.11 keeps a MIM top plate 1.34 um from any metal3 that is not its own bottom plate, and the bottom plate of the next unit is such metal3. The units are now 1.2 um apart, so every top plate is at least 1.4 um from the next bottom plate, and the channel tracks above a row start 1.4 um above its bottom plates.
