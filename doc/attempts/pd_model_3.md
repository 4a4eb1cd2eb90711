# Photodiode model, attempt 3: a 0.5 fF empty region with an uncounted lift and return

Above the pin an empty photodiode held 0.5 fF, enough to take the gate's coupling at a TX edge.
Above 1.6 V an uncounted source lifted it to 2.0 V; below 1.6 V another returned it to the pin
within 100 ns once TX had fallen, so that every pulse started and ended in the same state.

Result, `signoff sim signoff/powdcg.toml pd_model --corner tt` (schematic pixel): transfer error
+3.0 % at 1 ke-, -0.58 % at 5 ke-, -0.02 % at 20 ke-, -0.18 % at 60 ke-, and a dark signal of
17.5 mV at fd (about 1.7 ke-) in every read. Unmet (limit +-0.5 %), and worse than the model kept.

Why: the gate now pulled the empty region from the pin to 1.6 V in every TX pulse.
