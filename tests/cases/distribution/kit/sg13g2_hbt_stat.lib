* sg13g2_hbt_stat.lib, empty for the library tests
