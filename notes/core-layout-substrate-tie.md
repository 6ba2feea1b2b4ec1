# Bias ring tied to VSS only through the substrate

With every device matched, signoff's LVS still failed with "the device at (55.26, -69.85) reaches the rest of its net only through the well or substrate". The bias block's substrate ring carried the sources of its stacks but met the mirror array's ring, which holds the VSS label, only through the substrate. Magic merges the substrate into one node, so only this check saw the gap. Metal1 now joins the two rings at both ends.
