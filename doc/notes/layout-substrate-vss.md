# VSS reached the bias cells and the mirror only through the substrate

The bias cells' ptaps, the mirror's guard ring and XC1's bottom plate were
tied to the substrate but not to the labelled VSS in metal. Magic joins them
through the substrate, and the LVS check refuses a device terminal that
reaches the rest of its net only that way.

The mirror ring is now joined to the pair ring in Metal1, and a Metal3 rail
runs from the bias cells' ring and XC1 to the mirror ring.
