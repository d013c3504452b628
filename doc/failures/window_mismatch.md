# Window reads outside at the settled error on two seeds

The offset bench at ss finds, for each of ten threshold-mismatch seeds, the tap-8 offset at which the pump's net charge a cycle is zero, and reads the window sampler there. The worst seed settles at -9.4 ps (cedar) against 0.7 ps with no mismatch, inside the 10 ps stretch limit. On cedar and on hazel (+6.9 ps) the window reads outside at that offset, although the nominal window is 14 ps each way. Runs of cedar and hazel with the draws in one group of blocks at a time put most of the shift of the zero in the canceller's and detector's gates (-5.3 and +4.6 ps) and the pump's current mismatch (-3.8 and +1.7 ps). With the canceller and detector draws alone, hazel settles at +5.4 ps and the window reads inside there. Which devices narrow the window was not isolated.

Not fixed. On such a part the logic could refuse or drop lock while the loop sits at its zero. Larger, matched devices in the window samplers and the detector's input gates would reduce both effects, and the item stays listed in signoff/pending (offset_window).
