# Start-up bench passed with the start-up removed

The first bias bench compared the slow ramp with a fast ramp. With the start-up transistor disabled, both copies stayed at zero current at ss_cold and the ratio read 0.99, a pass. The reference copy is now started in its intended state (supply up, core nodes set near their running values), and the fast ramp is a row of its own. With the start-up disabled the bench now reads startup_ratio near 0 at tt and ss_cold. At ff_hot the core starts from leakage even without it.
