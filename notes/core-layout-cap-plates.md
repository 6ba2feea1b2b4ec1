# Capacitor top plates left open

The first LVS found 6 cap_cmim in the layout against 3 in the schematic (parallel ones as one). Each of the four Cint units had its own TopMetal1 plate and VINT reached only one of them. The Metal4 riser of innf also stopped at the pair's gate lane, 1.9 um below the lead to the xcfn plate, so that capacitor hung on a Metal4 stub of its own. TopMetal1 bridges across the gaps now join the four Cint plates, and each filter riser runs on to the height of its plate's lead.
