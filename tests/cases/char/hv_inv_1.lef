MACRO hv_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
  SITE hv_site ;
END hv_inv_1
