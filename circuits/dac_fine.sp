.subckt dac_fine therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43
+ therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54
+ therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 itune ibias vdd vss

* INPUT
xdiode ibias ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=114   $ same as the medium input, so the units match

* OUTPUT MIRROR
* 23:4 and 5:1 put 63 units at 2.15 medium steps, which keeps 2.1 or more at every corner.
* The cascode gate sits on ibias, which holds the xnout drain near the xnscaled drain from
* code 1 to 63.
xpsum sum sum vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=23   $ 23 units, up to 28 uA at 1.2 uA/um
xpcopy scaled sum vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4   $ 4 units of xpsum
xnscaled scaled scaled vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=5   $ 5 units, up to 3.3 uA/um, scaled at 0.17 to 0.36 V
xnout cascode scaled vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ one unit of xnscaled
xncascode itune ibias cascode vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ weak inversion up to 1 uA, VGS moves little with code

* UNITS
xswitch0 sum therm0 unit0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource0 unit0 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch1 sum therm1 unit1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource1 unit1 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch2 sum therm2 unit2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource2 unit2 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch3 sum therm3 unit3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource3 unit3 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch4 sum therm4 unit4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource4 unit4 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch5 sum therm5 unit5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource5 unit5 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch6 sum therm6 unit6 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource6 unit6 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch7 sum therm7 unit7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource7 unit7 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch8 sum therm8 unit8 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource8 unit8 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch9 sum therm9 unit9 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource9 unit9 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch10 sum therm10 unit10 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource10 unit10 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch11 sum therm11 unit11 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource11 unit11 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch12 sum therm12 unit12 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource12 unit12 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch13 sum therm13 unit13 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource13 unit13 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch14 sum therm14 unit14 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource14 unit14 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch15 sum therm15 unit15 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource15 unit15 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch16 sum therm16 unit16 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource16 unit16 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch17 sum therm17 unit17 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource17 unit17 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch18 sum therm18 unit18 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource18 unit18 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch19 sum therm19 unit19 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource19 unit19 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch20 sum therm20 unit20 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource20 unit20 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch21 sum therm21 unit21 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource21 unit21 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch22 sum therm22 unit22 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource22 unit22 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch23 sum therm23 unit23 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource23 unit23 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch24 sum therm24 unit24 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource24 unit24 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch25 sum therm25 unit25 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource25 unit25 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch26 sum therm26 unit26 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource26 unit26 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch27 sum therm27 unit27 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource27 unit27 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch28 sum therm28 unit28 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource28 unit28 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch29 sum therm29 unit29 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource29 unit29 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch30 sum therm30 unit30 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource30 unit30 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch31 sum therm31 unit31 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource31 unit31 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch32 sum therm32 unit32 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource32 unit32 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch33 sum therm33 unit33 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource33 unit33 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch34 sum therm34 unit34 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource34 unit34 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch35 sum therm35 unit35 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource35 unit35 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch36 sum therm36 unit36 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource36 unit36 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch37 sum therm37 unit37 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource37 unit37 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch38 sum therm38 unit38 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource38 unit38 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch39 sum therm39 unit39 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource39 unit39 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch40 sum therm40 unit40 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource40 unit40 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch41 sum therm41 unit41 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource41 unit41 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch42 sum therm42 unit42 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource42 unit42 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch43 sum therm43 unit43 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource43 unit43 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch44 sum therm44 unit44 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource44 unit44 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch45 sum therm45 unit45 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource45 unit45 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch46 sum therm46 unit46 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource46 unit46 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch47 sum therm47 unit47 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource47 unit47 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch48 sum therm48 unit48 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource48 unit48 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch49 sum therm49 unit49 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource49 unit49 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch50 sum therm50 unit50 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource50 unit50 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch51 sum therm51 unit51 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource51 unit51 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch52 sum therm52 unit52 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource52 unit52 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch53 sum therm53 unit53 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource53 unit53 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch54 sum therm54 unit54 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource54 unit54 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch55 sum therm55 unit55 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource55 unit55 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch56 sum therm56 unit56 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource56 unit56 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch57 sum therm57 unit57 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource57 unit57 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch58 sum therm58 unit58 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource58 unit58 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch59 sum therm59 unit59 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource59 unit59 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch60 sum therm60 unit60 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource60 unit60 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch61 sum therm61 unit61 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource61 unit61 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
xswitch62 sum therm62 unit62 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ smallest switch, least charge into sum
xsource62 unit62 ibias vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one 0.45 uA unit
.ends dac_fine
