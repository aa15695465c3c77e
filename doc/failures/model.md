# Model start-up

The first dcc_adjust_model computed its output only when the code or the input duty changed. Both were settled before the first event, so duty_out kept its initial value of 0 and the sensor model integrated a duty error of -50%, about -552 mV, for the first 100 ns of a run. The first decisions of a search then stepped the code the wrong way until the sensor caught up. The model now evaluates its output once its parameters are loaded, at time 0, and the adjuster test in `tests/test_model.py` reads duty_out before any code change.

The figures are from a training bench run on the model's default parameters, not from a transistor run.
