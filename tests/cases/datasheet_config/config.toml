include = "tests/cases/datasheet_config/limits.toml"

[[spec]]
name = "standby"
figure = "standby.standby_ua"
max = 20
unit = "uA"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 2
unit = "us"
