# Input noise 8.3 nV/rtHz at ff_hot

With 80 uA a side in a 80/1 um pair, the op-amp's input-referred density at 100 kHz was 7.8 nV/rtHz at tt and 8.3 at ff_hot; the pair gave 4.9 nV/rtHz per device, more than the textbook thermal figure because of the kit's noise model. The pair went to 120 uA a side at the same density (120/1 um), and Cc grew by the same factor to hold GBW. The density is now 5.8 to 6.8 nV/rtHz (scratch .noise run of the op-amp alone, schematic).
