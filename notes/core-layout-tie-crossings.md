# Contacts doubled where the tie rails crossed the rungs

The first n-well ladder of the PMOS block drew each rail from the bottom rung to the top one, straight through the rungs. Where a rail crossed a rung both drew a row of contacts, and the two rows merged into shapes that are neither contacts nor contact bars: the kit's deck found 12 Cnt.b, 18 CntB.a, 10 CntB.a1, 42 CntB.b2 and 10 M1.c1 errors. Each rail piece now stops at the rungs above and below it, and a Metal1 strip along the rail joins the pieces to the rungs' Metal1. The substrate rings of the mirrors and the bias block are drawn the same way.
