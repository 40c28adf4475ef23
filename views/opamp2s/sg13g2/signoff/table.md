| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 1 Hz | at least 60 | 61.664 | dB | ss_hot | 61.664 | 67.775 | met |
| unity-gain frequency of the loop gain, follower with 2 pF | at least 10 | 12.108 | MHz | ss_hot_ref_low | 12.108 | 44.552 | met |
| phase margin of the loop gain, follower with 2 pF | at least 60 | 63.091 | deg | ff_cold_ref_high | 63.091 | 77.203 | met |
| common-mode rejection at DC | at least 60 | 66.488 | dB | ss_hot | 66.488 | 77.371 | met |
| input offset, mean plus and minus 3 sigma of 40 mismatch samples at every corner | at least -6, at most 6 | 2.9286 | mV | ss_hot, 3sigma of 40 samples | -2.4341 | 2.9286 | met |
| total supply current, bias reference included | at most 120 | 111.3 | uA | ff_cold_ref_high | 73.644 | 111.3 | met |
| supply rejection at DC, the lower of VDD and VSS | at least 60 | 66.484 | dB | ss_hot | 66.484 | 69.963 | met (stretch) |
| the lower of the rising and falling slew rates, follower with 2 pF | at least 10 | 9.3359 | V/us | ss_hot_ref_low | 9.3359 | 15.994 | missed (stretch) |
| input-referred noise integrated from 1 Hz to 1 MHz | at most 60 | 50.818 | uVrms | ss_hot_ref_low | 29.837 | 50.818 | met (stretch) |
| layout area, 0.02 mm2 | at most 20000 | 18319 | um2 | the bounding box of opamp2s | 18319 | 18319 | met (stretch) |
| input offset without mismatch, at every corner | at least -1, at most 1 | 0.12221 | mV | ss_hot | -0.077277 | 0.12221 | met |
