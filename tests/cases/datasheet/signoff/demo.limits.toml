kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 0

[[spec]]
name = "gain"
figure = "convert.gain_db"
max = 2
unit = "dB"
about = "gain error"

[[spec]]
name = "offset"
figure = "convert.offset_lsb"
min = -1
max = 1
unit = "LSB"
about = "offset"

[[spec]]
name = "mismatch"
figure = "bias.spread_lsb"
max = 0.5
unit = "LSB"
samples = 3
about = "spread over the mismatch samples"

[[spec]]
name = "fast"
figure = "convert.gain_db"
max = 2
unit = "dB"
at = {fclk = 2e8}
corners = ["tt"]
stretch = true
reason = "typical only"
about = "gain error at 200 MHz"

[[spec]]
name = "delay"
figure = "buffers.delay_ps"
max = 200
unit = "ps"
corners = ["tt"]
reason = "typical only"
about = "delay of two buffers"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "a logic simulation"
about = "logic bench failures"

[[spec]]
name = "model_agreement"
figure = "model.rms_lsb"
max = 0.25
unit = "LSB"
corners = ["tt"]
reason = "typical only"
about = "model against transistors"

[[spec]]
name = "model_enob"
figure = "model.enob_bits"
min = 3.6
stretch = true
about = "model ENOB"
