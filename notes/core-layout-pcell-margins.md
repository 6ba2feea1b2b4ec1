# Spacings set by what the PCells draw beyond the device

Three rules failed on the first full DRC, each where a PCell draws a layer past its device. PMOS PCells 0.6 um apart left 0.24 um between their pSD, which reaches 0.18 um past the active area, against 0.31 um (pSD.b), so active areas in a row are now 0.7 um apart. The gate strap of xmcp spans its gates only, and its drain strip lies past the last gate, so the Metal1 that tied the strip to the strap ended 0.11 um from it (M1.b); a diode's strap now runs the device's full width. The 36.5 um cap_cmim draws its TopMetal1 0.02 um past the MIM, so filter capacitors 1.2 um apart had 1.16 um of TopMetal1 spacing against 1.64 um (TM1.b); they are now 2.1 um apart.
