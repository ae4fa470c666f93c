# Tiny LEF fixture for olclocktree lef_area tests
VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO tiny__buf_16
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 2.720 ;
  SITE unithd ;
END tiny__buf_16
MACRO tiny__nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  # SIZE 1.000 BY 1.000 ; is a comment, not a size
  PIN A
    DIRECTION INPUT ;
  END A
END tiny__nosize_1
MACRO tiny__buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END tiny__buf_1
MACRO tiny__badsize_1
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END tiny__badsize_1
END LIBRARY
