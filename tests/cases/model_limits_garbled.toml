# a limits file that is not TOML: the limit carries its unit
kind = "models"

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 2 %
