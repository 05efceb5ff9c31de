# a known limits file: model_agreement is 1.5 %, and a row before it has a max of its own
kind = "models"

[[spec]]
name = "band_low"
figure = "sweep.f_low_mhz"
max = 500

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 1.5
unit = "%"
