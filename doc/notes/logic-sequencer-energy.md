# Control logic: sequencer activity

The first synthesised sequencers drew 4.3 pJ a conversion in four-step mode and 2.0 pJ in one-step
mode (logic_power, typical Liberty), against 1.0 and 0.5 pJ in the budget. Ready and quarter reached
the decode gates of all ten stepped sequencers, and the gate that formed "ready low and quarter low"
toggled in every sequencer on every bit cycle. Each stepped capacitor now has a gate module that
passes ready and quarter only while the pointer is on that capacitor and the mode is four-step, and
the decode of both sides works from the gated pair. The gate is a module of its own, so synthesis
keeps it in front of the decode. The sequencers then drew 1.59 pJ and 0.40 pJ.
