# Common-mode loop break point

A common-mode injection at the OTA inputs never crossed 0 dB, because it measures the input common-mode path through the integrating capacitors and not the CMFB loop, which closes inside the cell. The sense capacitors and the gates of the output current sources share one internal net, so no port cuts that loop. A res_high_po resistor of about 20 kOhm now feeds those gates, and the testbenches break the loop across it by source transformation (a series voltage v equals a current v/R across R), with R read from a replica at the same corner. The loop gain below about 1 kHz from this method is numerically noisy, while the crossover and margin agree within 1 degree when R is made five times larger.
