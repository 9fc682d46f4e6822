# Case: two macros, one without SIZE
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_nosize_1
  CLASS CORE ;
END sg13g2_nosize_1
END LIBRARY
