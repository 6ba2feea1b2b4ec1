# Model bench decks lost the core's RANGE port

RANGE was appended to the core's ports, and the project's decks were given it, but the model bench's own decks (the harness of the DC, rail and slew decks, and the buffer's open-loop deck) still placed the core with eight nodes. ngspice stops on `Too few parameters for subcircuit type "core"`, so the bench failed at its first own deck before any fit. Those decks now tie RANGE to VSS, since the buffer, the steering pair and r_o are fitted at range 0. The range = 1 runs are the lin and ugf decks with `.param range=1` set after the deck's own, as signoff sets it for a row at that range, and they write into a folder of their own because the decks name their files alike.
