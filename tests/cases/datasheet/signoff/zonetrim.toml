include = "signoff/zonetrim.limits.toml"

[[spec]]
name = "sfdr_25"
figure = "top.sfdr25_db"
min = 40
unit = "dB"
about = "SFDR at 25/64 fs after calibration"

[[spec]]
name = "proof_model_dnl"
figure = "cal_proof.model_dnl_error_lsb"
max = 0.1
unit = "LSB"
corners = ["tt"]
reason = "one whole-circuit run at the typical corner"

[[spec]]
name = "cml_swing"
figure = "cml_op.swing_v"
min = 0.35
max = 0.45
unit = "V"
about = "Settled differential output of the unit MUX and the latch in every state"

[[spec]]
name = "switch_off_share"
figure = "array_dc.sw_off_pct"
max = 1
unit = "%"
corners = ["ff_hot"]
reason = "the switches leak most at the fast hot corner"
about = "Current of the off switches as a share of full scale"
