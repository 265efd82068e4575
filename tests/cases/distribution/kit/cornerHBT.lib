* HBT corners for the library tests, stat section with an extra include
.LIB hbt_typ_mismatch
.include sg13g2_hbt_mod_mismatch.lib
.ENDL hbt_typ_mismatch

.LIB hbt_typ_stat
.include sg13g2_hbt_stat.lib
.include sg13g2_hbt_extra.lib
.include sg13g2_hbt_mod.lib
.ENDL hbt_typ_stat
