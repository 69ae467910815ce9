* track windows of the run mode from t = 0: trk opens after each sense window and rsk stays low
Xtrk trk 0 kimzo_phase_high rise=8.227n fall={period/2+0.993n} period={period} vdd={vdd}
Xtrkb trkb 0 kimzo_phase_low fall=8.263n rise={period/2+0.938n} period={period} vdd={vdd}
Vrsk rsk 0 0
Vrskb rskb 0 {vdd}
