* resistors_mod_mismatch.lib, empty for the library tests
