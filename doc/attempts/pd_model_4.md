# Photodiode model, attempt 4: an uncounted restore before each flush

The model kept from the first attempt gained a RESTORE input that empties its state to zero
electrons, uncounted, in cycle 71 of every row (after the SHS sample, before the flush opens TX).
The flush then drains that charge through the kit's transfer gate, so every exposure starts where
the gate's fall leaves the photodiode, whatever the reads before it. The pd_model bench got the
same restore and a flush before each row's packet.

Result, `signoff sim signoff/powdcg.toml pd_model --corner tt,ss_cold,ss_hot,ff_cold,sf_cold` on
commit 8f57359 (schematic pixel): transfer error -0.22 to -0.32 % at 1 ke-, -0.056 to -0.070 % at
5 ke-, -0.022 to -0.028 % at 20 ke-. Both rows are met at the five corners.

Why it works: the 30 e- shortfall of the earlier attempts was the photodiode's history. A dark row
and a packet row now start from the same state, and the sub-threshold emission that follows a
transfer is the same in both.
