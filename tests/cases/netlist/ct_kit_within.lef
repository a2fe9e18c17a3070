# ct_kit_within.lef - made-up LEF of ct_inv for the area tests
VERSION 5.7 ;
MACRO ct_other
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END ct_other
MACRO ct_inv
  CLASS CORE ;
  FOREIGN ct_inv ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.3800003 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END ct_inv
END LIBRARY
