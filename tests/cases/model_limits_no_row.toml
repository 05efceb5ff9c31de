# a limits file without the model_agreement row
kind = "models"

[[spec]]
name = "band_low"
figure = "sweep.f_low_mhz"
max = 500
