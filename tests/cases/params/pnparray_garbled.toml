kind = "pnparray"
name = "pnp_garbled"
unit = "W3p40L3p40
pattern = "EEE/ESE/EEE"
