# Corners and rows of the specification, for the datasheet's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.5
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "dropout"
about = "Dropout at 20 mA"
figure = "dropout.dropout_mv"
max = 300
unit = "mV"

[[spec]]
name = "psrr"
about = "Supply rejection at 1 kHz"
figure = "psrr.psrr_db"
min = 40
unit = "dB"

[[spec]]
name = "accuracy"
about = "Output before trim at 10 mA"
figure = "accuracy.vout_v"
min = 1.176
max = 1.224
unit = "V"

[[spec]]
name = "pm"
about = "Loop phase margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_undershoot"
about = "Model's undershoot against the transistors'"
figure = "model.undershoot_err_pct"
max = 15
unit = "%"

[[spec]]
name = "iq_stretch"
about = "Quiescent current, stretch"
figure = "iq.iq_ua"
max = 40
unit = "uA"
stretch = true
