include = "signoff/prescaler.limits.toml"

[[spec]]
name = "trim_recorded"
figure = "trim.code_error"
max = 0
unit = "codes"
