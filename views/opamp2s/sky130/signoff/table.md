| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 1 Hz | at least 60 | 70.648 | dB | ss_hot | 70.648 | 77.705 | met |
| unity-gain frequency of the loop gain, follower with 2 pF | at least 10 | 14.374 | MHz | ss_hot | 14.374 | 26.961 | met |
| phase margin of the loop gain, follower with 2 pF | at least 60 | 62.978 | deg | ss_hot_low_rclow | 62.978 | 78.656 | met |
| common-mode rejection at DC | at least 60 | 64.731 | dB | sf_cold_low_rclow | 64.731 | 74.287 | met |
| input offset, mean plus and minus 3 sigma of 40 mismatch samples at every corner | at least -6, at most 6 | 4.6572 | mV | ss_hot, 3sigma of 40 samples | -3.6405 | 4.6572 | met |
| total supply current, bias reference included | at most 120 | 90.569 | uA | sf | 89.078 | 90.569 | met |
| supply rejection at DC, the lower of VDD and VSS | at least 60 | 71.292 | dB | sf_cold_low_rclow | 71.292 | 83.327 | met (stretch) |
| the lower of the rising and falling slew rates, follower with 2 pF | at least 10 | 9.4657 | V/us | ss_hot | 9.4657 | 12.072 | missed (stretch) |
| input-referred noise integrated from 1 Hz to 1 MHz | at most 60 | 41.601 | uVrms | ss_hot | 29.327 | 41.601 | met (stretch) |
| layout area, 0.02 mm2 | at most 20000 | 19401 | um2 | the bounding box of opamp2s | 19401 | 19401 | met (stretch) |
| input offset without mismatch, at every corner | at least -1, at most 1 | 0.44092 | mV | fs | 0.14161 | 0.44092 | met |
