# Output common mode 30 mV low

The tail mirror runs at 0.27 to 0.34 V of Vds against 0.78 V on its diode and delivers about 8% less than nominal, while the fixed loads delivered their full share. The CMFB pair then had to run unbalanced, which put the output CM 30 mV below vcm. The fixed loads were cut from 3/4 to 2/3 of the nominal side current and the CMFB pair was doubled in width; the error is now +13 to +24 mV.
