# envdet: offset in the third mismatch sample at ss_hot

With every corner otherwise met, the offset row read 0.66 mV at 3 sigma at ss_hot (envdet bench, three samples), because the third sample held 2.97 mV with no input (0.35 mV of tank). In that sample the main detector output sits 32 mV below the replica and the main follower a further 42 mV, so the main holds sit 74 mV below the replica holds in both windows. The two windows cancel that to within 3%, and the rest is the held difference. The 4 um detector devices and the 0.5 um followers are small, so a main to replica offset of this size is about one sigma.

Attempt 1: switches on the follower sources, gated by RESET and CLEAR, so both windows start from the same follower state. The held difference in that sample stayed at -2.4 mV (hand transient at ss_hot, second period).

Attempt 2: followers of 2 um by 0.26 um. The same sample read -11 mV and the threshold at ss_hot rose to 6.7 mV (hand transients). Both were dropped. A smaller main to replica offset needs larger detector devices, which cost coupling into their gates.
