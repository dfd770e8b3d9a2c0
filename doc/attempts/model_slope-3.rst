Model slope at ff, attempt 3
============================

Starting point: attempt 1, 17.6% at ff.

Change: the pair deck held blb at the supply through 1 kohm from 1.2 ns, the
stiff bound of what the open cell's high side does in a read, while the
source discharged bl.

Result: 4.8% at ff, but the model turned optimistic elsewhere: 8.1% at tt
and 7.1% at ss, with the model's growth above the transistor slice's (model
bench at ff, tt and ss, extracted column; capacitance 31.3 fF at ff and
26.4 fF at tt). The floating deck is pessimistic at ff and the held deck
optimistic at tt and ss, so the effective capacitance of a read lies between
the two, and neither deck measures it. The change was not kept, because the
yield sweep takes its bitline law from the model, and an optimistic law
would pass cells that the transistors fail. The ff figure stays open.
