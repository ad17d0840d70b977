SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
END  CoreSite
