Model fault and the channel's own threshold
===========================================

The planted fault dda_pins_swapped wires the preamp's threshold pair to the opposite pins.
The first model bench ran the threshold bench's transient after its block simulations,
and under the fault that transient gave no figure: its trip search starts from the preamp's
offset and expects a higher THP - THN to lower AP - AN, so with the pins swapped the
decisions ran to one end of the search and contradicted each other (0, 0, 0, 0, 1, 0 at
tt). The bench exited non-zero and the row had no value, which does not show the fault.

The model's figures do not need that transient. The bench takes `--no-reference` to stop
after the block simulations, and signoff/drusk.toml lists it a second time as
model_channel. The row model_threshold and the fault use model_channel, so the fault shows
as a threshold gain of -7.74 and a model threshold of -0.61 e- at tt (run with the patch
applied to a copy, `signoff sim` at tt). The model bench with its reference keeps the
agreement row.
