* sg13g2_hbt_mod_mismatch.lib, empty for the library tests
