Model slope at ff, attempt 1
============================

Starting point: the model bench at ff gave a growth of the bitline
differential from code 2 to code 4 of 95.8 mV on its transistor slice and
78.9 mV in the model, 17.6% apart against the 15% of the project's
``model_slope`` row (``signoff sim signoff/alder_margin.toml model
--corner tt,ss,ff,sf,fs``, extracted column, main after the ladder merge).
The other corners agreed within 4.6 to 5.7%. The model's bitline
capacitance came out at 36.2 fF at ff against 29.7 to 30.2 fF elsewhere.

Change: the pair deck that measures the capacitance (a source of the read
current on bl, every wordline low) ran a second time without the source,
and the drift of the pair from its precharge lift was taken off the swing.

Result: no change. The drift over the measured nanosecond was 0.05 mV at
ff and 0 at tt, so the capacitance and the slope error stayed at 36.2 fF
and 17.6% (same command at ff and tt). The change was not kept.
