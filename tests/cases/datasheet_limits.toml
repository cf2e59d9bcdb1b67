[[spec]]
name = "decision_time"
figure = "comparator.t_decide_ns"
max = 1.2
unit = "ns"
about = "comparator decision time | clock to completion"

[[spec]]
name = "vout_error"
figure = "steady.vout_err_mv"
min = -40
max = 40
unit = "mV"
at = {iload = ["0.5m", "4m"]}
about = "mean VOUT minus VREF at 0.5 and 4 mA"

[[spec]]
name = "vout_error_mismatch"
figure = "steady.vout_err_mv"
min = -40
max = 40
unit = "mV"
samples = 2
at = {iload = ["0.5m", "4m"]}
about = "mean VOUT minus VREF with mismatch"

[[spec]]
name = "input_current"
figure = "quiescent.iq_ua"
max = 400
unit = "uA"
corners = ["tt"]
about = "input current beyond the load at 1 mA"

[[spec]]
name = "model_agreement"
figure = "model.undershoot_err_mv"
max = 25
unit = "mV"
about = "agreement of the model"
