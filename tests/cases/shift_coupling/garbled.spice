* a capacitor with no value
Cw1 xshift_sb1 xshift_w 4e-17
Cw2 xshift_sb1 xshift_w
