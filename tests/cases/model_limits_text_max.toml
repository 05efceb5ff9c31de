# a limits file whose model_agreement limit is text
kind = "models"

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = "2"
