# Start-up pull-up model bin

The start-up pull-up was first drawn as pfet_01v8 devices of W = 0.42 um and L = 20 um, and the ss corner aborted in the BSIM parameter check with a negative Pclm for that bin. The model bin at that width and length is not usable at ss, although tt and ff ran. The pull-up now uses W = 0.55 um at the same length, three in series with their gates on vbn, which keeps its current near 60 nA and runs at every corner.
