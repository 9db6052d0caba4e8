# Differential phase margin 49 degrees at ff_hot

With 150 uA a side in the second stage and a nulling resistor near 1/gm2, the loop through the network had 49 degrees at ff_hot. A nulling resistor of about 1.3 kOhm (the Miller zero into the left half plane, near the output pole) and 250 uA a side give 70 to 77 degrees. A larger resistor (l = 10 um) flattened the gain above 60 MHz and pushed the crossover to 300 MHz, where ss_cold lost its margin.
