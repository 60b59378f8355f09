# lef_without_size: one macro with its SIZE statement missing
VERSION 5.8 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_inv_1 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sg13g2_inv_1
END LIBRARY
