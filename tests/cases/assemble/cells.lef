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
MACRO assemble__nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END assemble__nand2_1
MACRO assemble__dfxtp_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SITE unithd ;
END assemble__dfxtp_1
END LIBRARY
