MACRO hv_two_1
  CLASS CORE ;
  SIZE 2.88 BY 5.04 ;
  SITE hv_site ;
END hv_two_1
