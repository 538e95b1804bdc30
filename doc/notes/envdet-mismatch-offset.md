# envdet: offset in mismatch samples

With no input the held difference should cancel every mismatch between the main and replica paths, because BASE and PEAK use the same detectors, followers and window lengths. In three mismatch samples at tt it read 2.5, 0.22 and 1.0 mV, which is 0.42, 0.04 and 0.17 mV referred to the tank through the slope at threshold (hand runs of the signoff deck in build/work/envdet/samples). The spread of these three puts 3 sigma near 0.8 mV, over the 0.5 mV budget.

The cause is not found yet. What differs between the windows is the state each starts from: RESET falls as BASE rises, while CLEAR falls a nanosecond before PEAK, and the follower sources float for 270 ns before BASE but for 70 ns before PEAK. A follower pair whose thresholds differ answers these two starts differently. Resetting the follower sources with each hold, and the same gap between reset and window in both, are the first things to try.
