# Photodiode model, attempt 1: counted electrons, a 2 fF empty step and a lift to a ceiling

The state counted electrons above zero; below zero it kept the empty photodiode's depletion in a
2 fF step up to 1.4 V. Once the transfer gate had drawn an empty photodiode past 1.6 V, an
uncounted source lifted it to 2.0 V within 20 ns, where the gate is in deep sub-threshold.

Result, `signoff sim signoff/powdcg.toml pd_model --corner tt` (schematic pixel): transfer error
-20.1 % at 1 ke-, -3.6 % at 5 ke-, -1.06 % at 20 ke-, -0.36 % at 60 ke-. Unmet (limit +-0.5 %).

Why: a dark row returned to the ceiling by the gate's coupling alone, while a packet row reached
it through the lift, which supplied about 200 e- through the gate's source-side capacitance.
