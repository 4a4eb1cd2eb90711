# Photodiode model, attempt 2: counted electrons and a lift to a ceiling, no empty step

As attempt 1 without the 2 fF step, so that the gate's coupling at TX falling parks as counted
charge just below the pin.

Result, `signoff sim signoff/powdcg.toml pd_model --corner tt` (schematic pixel): transfer error
-20.4 % at 1 ke-, +5.1 % at 5 ke-, +1.14 % at 20 ke-, +0.76 % at 60 ke-. Unmet (limit +-0.5 %).

Why: fast transfers overshot the ceiling through the steep empty region, and pulling them back
added uncounted electrons; slow ones were lifted, as in attempt 1.
