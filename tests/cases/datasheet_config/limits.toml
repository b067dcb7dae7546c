# Two corners and four rows of the specification, for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "gain_top"
figure = "gain.gain_top_db"
min = 16
unit = "dB"

[[spec]]
name = "gain_step"
figure = "gain.step_db"
min = 4.5
max = 7.5
unit = "dB"
samples = 2
corners = ["tt", "ss_hot"]

[[spec]]
name = "iip3_top"
figure = "model.iip3_dbm"
min = -12
unit = "dBm"

[[spec]]
name = "power"
figure = "power.pdc_mw"
max = 14
unit = "mW"
corners = ["tt"]
reason = "supply power at the typical corner only"
