# Divider bench control section

The first bench stopped every transient with "Timestep too small" on the bias nodes, and none of its figures were printed.

Two ngspice behaviours caused it. A vector made with let belongs to the plot that was current at the time, so the supply voltage taken after op was no longer visible once ac had run. The alter of the tank sources then received an empty value and set an absurd sine amplitude. In addition, `<` and `>` inside an if condition were read as output redirection.

The bench now keeps its constants, figures and loop state in the const plot, which is visible from every plot, and writes comparisons as lt, gt, le and ge.
