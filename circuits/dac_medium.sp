.subckt dac_medium therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43
+ therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54
+ therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 therm64 therm65
+ therm66 therm67 therm68 therm69 therm70 therm71 therm72 therm73 therm74 therm75 therm76
+ therm77 therm78 therm79 therm80 therm81 therm82 therm83 therm84 therm85 therm86 therm87
+ therm88 therm89 therm90 therm91 therm92 therm93 therm94 therm95 therm96 therm97 therm98
+ therm99 therm100 therm101 therm102 therm103 therm104 therm105 therm106 therm107 therm108
+ therm109 therm110 therm111 therm112 therm113 therm114 therm115 therm116 therm117 therm118
+ therm119 therm120 therm121 therm122 therm123 therm124 therm125 therm126 itune ibias vdd vss

* INPUT
* Units are 0.15/9 so that ibias sits between 0.47 and 0.74 V over the corners while the gate
* line stays small enough to recover from a 32-unit switching kick within 100 ns.
xdiode ibias ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=114   $ 114 units, 0.44 uA each from 50 uA

* UNITS
xswitch0 itune therm0 unit0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource0 unit0 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch1 itune therm1 unit1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource1 unit1 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch2 itune therm2 unit2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource2 unit2 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch3 itune therm3 unit3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource3 unit3 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch4 itune therm4 unit4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource4 unit4 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch5 itune therm5 unit5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource5 unit5 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch6 itune therm6 unit6 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource6 unit6 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch7 itune therm7 unit7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource7 unit7 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch8 itune therm8 unit8 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource8 unit8 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch9 itune therm9 unit9 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource9 unit9 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch10 itune therm10 unit10 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource10 unit10 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch11 itune therm11 unit11 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource11 unit11 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch12 itune therm12 unit12 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource12 unit12 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch13 itune therm13 unit13 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource13 unit13 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch14 itune therm14 unit14 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource14 unit14 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch15 itune therm15 unit15 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource15 unit15 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch16 itune therm16 unit16 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource16 unit16 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch17 itune therm17 unit17 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource17 unit17 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch18 itune therm18 unit18 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource18 unit18 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch19 itune therm19 unit19 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource19 unit19 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch20 itune therm20 unit20 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource20 unit20 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch21 itune therm21 unit21 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource21 unit21 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch22 itune therm22 unit22 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource22 unit22 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch23 itune therm23 unit23 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource23 unit23 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch24 itune therm24 unit24 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource24 unit24 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch25 itune therm25 unit25 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource25 unit25 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch26 itune therm26 unit26 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource26 unit26 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch27 itune therm27 unit27 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource27 unit27 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch28 itune therm28 unit28 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource28 unit28 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch29 itune therm29 unit29 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource29 unit29 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch30 itune therm30 unit30 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource30 unit30 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch31 itune therm31 unit31 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource31 unit31 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch32 itune therm32 unit32 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource32 unit32 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch33 itune therm33 unit33 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource33 unit33 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch34 itune therm34 unit34 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource34 unit34 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch35 itune therm35 unit35 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource35 unit35 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch36 itune therm36 unit36 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource36 unit36 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch37 itune therm37 unit37 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource37 unit37 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch38 itune therm38 unit38 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource38 unit38 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch39 itune therm39 unit39 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource39 unit39 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch40 itune therm40 unit40 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource40 unit40 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch41 itune therm41 unit41 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource41 unit41 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch42 itune therm42 unit42 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource42 unit42 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch43 itune therm43 unit43 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource43 unit43 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch44 itune therm44 unit44 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource44 unit44 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch45 itune therm45 unit45 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource45 unit45 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch46 itune therm46 unit46 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource46 unit46 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch47 itune therm47 unit47 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource47 unit47 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch48 itune therm48 unit48 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource48 unit48 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch49 itune therm49 unit49 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource49 unit49 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch50 itune therm50 unit50 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource50 unit50 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch51 itune therm51 unit51 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource51 unit51 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch52 itune therm52 unit52 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource52 unit52 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch53 itune therm53 unit53 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource53 unit53 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch54 itune therm54 unit54 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource54 unit54 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch55 itune therm55 unit55 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource55 unit55 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch56 itune therm56 unit56 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource56 unit56 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch57 itune therm57 unit57 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource57 unit57 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch58 itune therm58 unit58 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource58 unit58 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch59 itune therm59 unit59 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource59 unit59 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch60 itune therm60 unit60 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource60 unit60 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch61 itune therm61 unit61 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource61 unit61 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch62 itune therm62 unit62 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource62 unit62 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch63 itune therm63 unit63 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource63 unit63 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch64 itune therm64 unit64 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource64 unit64 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch65 itune therm65 unit65 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource65 unit65 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch66 itune therm66 unit66 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource66 unit66 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch67 itune therm67 unit67 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource67 unit67 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch68 itune therm68 unit68 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource68 unit68 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch69 itune therm69 unit69 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource69 unit69 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch70 itune therm70 unit70 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource70 unit70 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch71 itune therm71 unit71 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource71 unit71 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch72 itune therm72 unit72 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource72 unit72 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch73 itune therm73 unit73 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource73 unit73 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch74 itune therm74 unit74 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource74 unit74 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch75 itune therm75 unit75 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource75 unit75 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch76 itune therm76 unit76 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource76 unit76 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch77 itune therm77 unit77 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource77 unit77 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch78 itune therm78 unit78 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource78 unit78 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch79 itune therm79 unit79 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource79 unit79 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch80 itune therm80 unit80 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource80 unit80 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch81 itune therm81 unit81 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource81 unit81 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch82 itune therm82 unit82 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource82 unit82 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch83 itune therm83 unit83 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource83 unit83 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch84 itune therm84 unit84 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource84 unit84 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch85 itune therm85 unit85 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource85 unit85 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch86 itune therm86 unit86 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource86 unit86 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch87 itune therm87 unit87 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource87 unit87 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch88 itune therm88 unit88 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource88 unit88 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch89 itune therm89 unit89 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource89 unit89 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch90 itune therm90 unit90 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource90 unit90 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch91 itune therm91 unit91 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource91 unit91 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch92 itune therm92 unit92 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource92 unit92 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch93 itune therm93 unit93 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource93 unit93 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch94 itune therm94 unit94 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource94 unit94 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch95 itune therm95 unit95 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource95 unit95 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch96 itune therm96 unit96 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource96 unit96 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch97 itune therm97 unit97 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource97 unit97 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch98 itune therm98 unit98 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource98 unit98 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch99 itune therm99 unit99 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource99 unit99 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch100 itune therm100 unit100 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource100 unit100 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch101 itune therm101 unit101 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource101 unit101 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch102 itune therm102 unit102 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource102 unit102 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch103 itune therm103 unit103 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource103 unit103 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch104 itune therm104 unit104 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource104 unit104 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch105 itune therm105 unit105 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource105 unit105 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch106 itune therm106 unit106 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource106 unit106 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch107 itune therm107 unit107 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource107 unit107 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch108 itune therm108 unit108 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource108 unit108 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch109 itune therm109 unit109 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource109 unit109 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch110 itune therm110 unit110 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource110 unit110 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch111 itune therm111 unit111 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource111 unit111 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch112 itune therm112 unit112 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource112 unit112 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch113 itune therm113 unit113 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource113 unit113 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch114 itune therm114 unit114 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource114 unit114 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch115 itune therm115 unit115 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource115 unit115 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch116 itune therm116 unit116 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource116 unit116 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch117 itune therm117 unit117 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource117 unit117 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch118 itune therm118 unit118 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource118 unit118 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch119 itune therm119 unit119 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource119 unit119 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch120 itune therm120 unit120 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource120 unit120 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch121 itune therm121 unit121 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource121 unit121 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch122 itune therm122 unit122 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource122 unit122 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch123 itune therm123 unit123 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource123 unit123 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch124 itune therm124 unit124 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource124 unit124 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch125 itune therm125 unit125 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource125 unit125 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch126 itune therm126 unit126 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into itune
xsource126 unit126 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
.ends dac_medium
