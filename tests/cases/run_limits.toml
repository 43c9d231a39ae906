kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.9
temp = -40

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 15
unit = "dB"

[[spec]]
name = "testmode"
figure = "testmode.gain_error_db"
max = 1.5
unit = "dB"
at = {temp = 27, vdd = [1.9, 2.1]}
samples = 2
