kind = "models"
kit = "sky130"

[[spec]]
name = "settle_fs"
figure = "step.settle_ns"
max = 1.6
unit = "ns"
corners = ["ss_cold"]
at = { temp = [-40, 85] }
reason = "full-scale settling at the slow corner at both ends of the temperature range"
about = "Full-scale step settles to 0.5 LSB after the clock crossing"

[[spec]]
name = "main_lsb"
figure = "top.lsb_ua"
min = 59.375
max = 65.625
unit = "uA"
about = "LSB current from the full-scale differential span, 62.5 uA within 5%"

[[spec]]
name = "model_sfdr_25"
figure = "model.sfdr25_p5_db"
min = 45
unit = "dB"
stretch = true
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
about = "Model, SFDR at 25/64 fs, 5th percentile of 200 mismatch draws"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "a digital simulation, which no analog corner moves"
about = "Self-checking bench of the calibration logic, failed checks"
