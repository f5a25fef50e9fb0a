# two rows in the form of signoff/rsram.toml, for tests/test_datasheet_table.py
[[spec]]
name = "wake_time"
figure = "wake.wake_ns"
max = 30
unit = "ns"
about = "SLEEP release to READY"

[[spec]]
name = "break_even"
figure = "model.break_even_us"
max = 100
unit = "us"
about = "sleep time at which the wake energy is repaid, from the model"
stretch = true

[[spec]]
name = "drv_guard"
figure = "drv.guard_mv"
min = 100
unit = "mV"
about = "regulated rail less the worst DRV"
