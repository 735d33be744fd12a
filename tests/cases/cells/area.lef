VERSION 5.8 ;
MACRO unit_good_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END unit_good_1
MACRO unit_garbled_1
  CLASS CORE ;
  SIZE 1.92 3.78 ;
END unit_garbled_1
MACRO unit_nosize_1
  CLASS CORE ;
END unit_nosize_1
END LIBRARY
