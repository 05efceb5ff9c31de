# a limits file whose model_agreement row has a min and no max
kind = "models"

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
min = 2
