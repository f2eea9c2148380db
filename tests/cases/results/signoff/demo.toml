include = "signoff/demo.limits.toml"

[[bench]]
name = "disable"
deck = "bench/disable.sp"

[[spec]]
name = "off_current"
figure = "disable.idd_off_ua"
max = 2
unit = "uA"
