# Cell outlines for the test_assemble records
VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO assemble__buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SITE unithd ;
END assemble__buf_1
MACRO assemble__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SITE unithd ;
END assemble__inv_1
END LIBRARY
