kind = "models"

[[spec]]
name = "channel"
figure = "channel.out_mv"
min = 400
max = 800
unit = "mV"
about = "output for a 300 fF touch"

[[spec]]
name = "noise"
figure = "noise.input_uv"
max = 30
unit = "uV rms"
about = "input-referred noise"
