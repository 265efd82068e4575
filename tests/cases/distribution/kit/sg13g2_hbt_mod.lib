* sg13g2_hbt_mod.lib, empty for the library tests
