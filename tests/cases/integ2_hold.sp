integ2 bench measurement on known waveforms

* clock and supply
Vdd vdd 0 1.8
Vclk clk 0 PULSE(0 1.8 62.5u 5n 5n 31.245u 62.5u)

* end of the reset slot 2 us after the falling edge: top plates, bottom plates
* 10 ns later, evaluation 30 ns later, each edge 2 ns
Vrstt rstt_e 0 PULSE(0 1.8 62.55u 1n 2n 33.199u 62.5u)
Vrst rst_e 0 PULSE(0 1.8 62.55u 1n 2n 33.209u 62.5u)
Vrstb rstb_e 0 PULSE(1.8 0 62.55u 1n 2n 33.211u 62.5u)
Vevl evl_e 0 PULSE(1.8 0 62.52u 2n 2n 33.258u 62.5u)
Vevlb evlb_e 0 PULSE(0 1.8 62.52u 2n 2n 33.26u 62.5u)

* y2 with y2[n] = 0.98 u[n] - 0.97 y2[n-1] + 2 mV, 0.4 mV off its end value
* before D_r, a 5 mV kick at D_r, and 0.25 mV off halfway through evaluation
Vy2p y2p 0 PWL(0u 0.9 1001u 0.9 1005u 0.9252 1033.25u 0.9252 1033.2503u 0.9252 1033.2508u 0.9277
+ 1033.3u 0.9277 1033.45u 0.925125 1051.25u 0.925125 1056.25u 0.925 1063.5u 0.925 1067.5u 0.77895
+ 1095.75u 0.77895 1095.7503u 0.77895 1095.7508u 0.78145 1095.8u 0.78145 1095.95u 0.778875 1113.75u
+ 0.778875 1118.75u 0.77875 1126u 0.77875 1130u 1.165812 1158.25u 1.165812 1158.2503u 1.165812
+ 1158.2508u 1.168312 1158.3u 1.168312 1158.45u 1.165738 1176.25u 1.165738 1181.25u 1.165612 1188.5u
+ 1.165612 1192.5u 0.6680559 1220.75u 0.6680559 1220.7503u 0.6680559 1220.7508u 0.6705559 1220.8u
+ 0.6705559 1220.95u 0.6679809 1238.75u 0.6679809 1243.75u 0.6678559 1251u 0.6678559 1255u 0.9548798
+ 1283.25u 0.9548798 1283.2503u 0.9548798 1283.2508u 0.9573798 1283.3u 0.9573798 1283.45u 0.9548048
+ 1301.25u 0.9548048 1306.25u 0.9546798 1313.5u 0.9546798 1317.5u 0.9461606 1345.75u 0.9461606
+ 1345.7503u 0.9461606 1345.7508u 0.9486606 1345.8u 0.9486606 1345.95u 0.9460856 1363.75u 0.9460856
+ 1368.75u 0.9459606 1376u 0.9459606 1380u 0.8076182 1408.25u 0.8076182 1408.2503u 0.8076182
+ 1408.2508u 0.8101182 1408.3u 0.8101182 1408.45u 0.8075432 1426.25u 0.8075432 1431.25u 0.8074182
+ 1438.5u 0.8074182 1442.5u 1.113504 1470.75u 1.113504 1470.7503u 1.113504 1470.7508u 1.116004
+ 1470.8u 1.116004 1470.95u 1.113429 1488.75u 1.113429 1493.75u 1.113304 1501u 1.113304 1505u
+ 0.6207948 1533.25u 0.6207948 1533.2503u 0.6207948 1533.2508u 0.6232948 1533.3u 0.6232948 1533.45u
+ 0.6207198 1551.25u 0.6207198 1556.25u 0.6205948)
Vy2n y2n 0 PWL(0u 0.9 1001u 0.9 1005u 0.8748 1033.25u 0.8748 1033.2503u 0.8748 1033.2508u 0.8723
+ 1033.3u 0.8723 1033.45u 0.874875 1051.25u 0.874875 1056.25u 0.875 1063.5u 0.875 1067.5u 1.02105
+ 1095.75u 1.02105 1095.7503u 1.02105 1095.7508u 1.01855 1095.8u 1.01855 1095.95u 1.021125 1113.75u
+ 1.021125 1118.75u 1.02125 1126u 1.02125 1130u 0.6341875 1158.25u 0.6341875 1158.2503u 0.6341875
+ 1158.2508u 0.6316875 1158.3u 0.6316875 1158.45u 0.6342625 1176.25u 0.6342625 1181.25u 0.6343875
+ 1188.5u 0.6343875 1192.5u 1.131944 1220.75u 1.131944 1220.7503u 1.131944 1220.7508u 1.129444
+ 1220.8u 1.129444 1220.95u 1.132019 1238.75u 1.132019 1243.75u 1.132144 1251u 1.132144 1255u
+ 0.8451202 1283.25u 0.8451202 1283.2503u 0.8451202 1283.2508u 0.8426202 1283.3u 0.8426202 1283.45u
+ 0.8451952 1301.25u 0.8451952 1306.25u 0.8453202 1313.5u 0.8453202 1317.5u 0.8538394 1345.75u
+ 0.8538394 1345.7503u 0.8538394 1345.7508u 0.8513394 1345.8u 0.8513394 1345.95u 0.8539144 1363.75u
+ 0.8539144 1368.75u 0.8540394 1376u 0.8540394 1380u 0.9923818 1408.25u 0.9923818 1408.2503u
+ 0.9923818 1408.2508u 0.9898818 1408.3u 0.9898818 1408.45u 0.9924568 1426.25u 0.9924568 1431.25u
+ 0.9925818 1438.5u 0.9925818 1442.5u 0.6864957 1470.75u 0.6864957 1470.7503u 0.6864957 1470.7508u
+ 0.6839957 1470.8u 0.6839957 1470.95u 0.6865707 1488.75u 0.6865707 1493.75u 0.6866957 1501u
+ 0.6866957 1505u 1.179205 1533.25u 1.179205 1533.2503u 1.179205 1533.2508u 1.176705 1533.3u 1.176705
+ 1533.45u 1.17928 1551.25u 1.17928 1556.25u 1.179405)

* u from y1 alone
Vy1p y1p 0 PWL(0u 0.9 970u 0.9 970.01u 0.95 1032.5u 0.95 1032.51u 0.8 1095u 0.8 1095.01u 1.05 1157.5u
+ 1.05 1157.51u 0.925 1220u 0.925 1220.01u 0.725 1282.5u 0.725 1282.51u 1 1345u 1 1345.01u 0.85
+ 1407.5u 0.85 1407.51u 1.025 1470u 1.025 1470.01u 0.825)
Vy1n y1n 0 PWL(0u 0.9 970u 0.9 970.01u 0.85 1032.5u 0.85 1032.51u 1 1095u 1 1095.01u 0.75 1157.5u
+ 0.75 1157.51u 0.875 1220u 0.875 1220.01u 1.075 1282.5u 1.075 1282.51u 0.8 1345u 0.8 1345.01u 0.95
+ 1407.5u 0.95 1407.51u 0.775 1470u 0.775 1470.01u 0.975)
Vy2xp y2xp 0 0.9
Vy2xn y2xn 0 0.9
Vdacxp dacxp 0 0.9
Vdacxn dacxn 0 0.9

.tran 1u 1563.5u 0 1u
