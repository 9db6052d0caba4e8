# Open-loop gain under 60 dB

With l = 0.35 um in the second stage and l = 0.5 um in the pair and loads, A0 under the network's load was 50.7 dB at tt. At ff_hot the loads also ran near triode (Vsd 0.5 V against Vdsat 0.4 V). The pair went to l = 1 um, the second stage to l = 0.8 um, and the fixed loads to l = 2 um and wider, which gives 63.2 dB at ff_hot.
