# CMFB node in the AC operating point

The first AC runs of ota1 found both outputs at 0 V and the CMFB node at 1.7 V. The switched-capacitor common-mode feedback stores its level as charge, so its sense node has no DC path in a static switch state and the operating point takes whatever the leakage paths give. The testbenches now apply the settled charge (output common mode minus cmfb equal to vcm minus the bias diode voltage) from a behavioural source through a 1e15 H inductor, which is open over the whole sweep. A clocked transient from a cold start confirms that the real circuit settles to the same common mode within about 1 ms.
