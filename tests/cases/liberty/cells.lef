VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lef_case_good
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SITE unithd ;
END lef_case_good

MACRO lef_case_no_size
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END lef_case_no_size

MACRO lef_case_garbled_size
  CLASS CORE ;
  SIZE 0.920 BY ;
END lef_case_garbled_size

MACRO lef_case_text_size
  CLASS CORE ;
  SIZE wide BY 2.720 ;
END lef_case_text_size

END LIBRARY
