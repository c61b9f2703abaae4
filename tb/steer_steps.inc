* Written by tools/steer_steps.py, do not edit.
* Every PWL corner is a breakpoint, so the step stays at 7 ps for 4.5 ns from start.
.subckt steer_steps
.param start=0
Vsteps steps 0 PWL(0p 0 7p 1e-06 14p 0 21p 1e-06 28p 0 35p 1e-06 42p 0 49p 1e-06 56p 0 63p 1e-06 70p 0 77p 1e-06 84p 0 91p 1e-06 98p 0 105p 1e-06 112p 0 119p 1e-06 126p 0 133p 1e-06 140p 0 147p 1e-06 154p 0 161p 1e-06 168p 0 175p 1e-06 182p 0 189p 1e-06 196p 0 203p 1e-06 210p 0 217p 1e-06 224p 0 231p 1e-06 238p 0 245p 1e-06 252p 0 259p 1e-06 266p 0 273p 1e-06 280p 0 287p 1e-06 294p 0 301p 1e-06 308p 0 315p 1e-06 322p 0 329p 1e-06 336p 0 343p 1e-06 350p 0 357p 1e-06 364p 0 371p 1e-06 378p 0 385p 1e-06 392p 0 399p 1e-06 406p 0 413p 1e-06 420p 0 427p 1e-06 434p 0 441p 1e-06 448p 0 455p 1e-06 462p 0 469p 1e-06 476p 0 483p 1e-06 490p 0 497p 1e-06 504p 0 511p 1e-06 518p 0 525p 1e-06 532p 0 539p 1e-06 546p 0 553p 1e-06 560p 0 567p 1e-06 574p 0 581p 1e-06 588p 0 595p 1e-06 602p 0 609p 1e-06 616p 0 623p 1e-06 630p 0 637p 1e-06 644p 0 651p 1e-06 658p 0 665p 1e-06 672p 0 679p 1e-06 686p 0 693p 1e-06 700p 0 707p 1e-06 714p 0 721p 1e-06 728p 0 735p 1e-06 742p 0 749p 1e-06 756p 0 763p 1e-06 770p 0 777p 1e-06 784p 0 791p 1e-06 798p 0 805p 1e-06 812p 0 819p 1e-06 826p 0 833p 1e-06 840p 0 847p 1e-06 854p 0 861p 1e-06 868p 0 875p 1e-06 882p 0 889p 1e-06 896p 0 903p 1e-06 910p 0 917p 1e-06 924p 0 931p 1e-06 938p 0 945p 1e-06 952p 0 959p 1e-06 966p 0 973p 1e-06 980p 0 987p 1e-06 994p 0 1001p 1e-06 1008p 0 1015p 1e-06 1022p 0 1029p 1e-06 1036p 0 1043p 1e-06 1050p 0 1057p 1e-06 1064p 0 1071p 1e-06 1078p 0 1085p 1e-06 1092p 0 1099p 1e-06 1106p 0 1113p 1e-06 1120p 0 1127p 1e-06 1134p 0 1141p 1e-06 1148p 0 1155p 1e-06 1162p 0 1169p 1e-06 1176p 0 1183p 1e-06 1190p 0 1197p 1e-06 1204p 0 1211p 1e-06 1218p 0 1225p 1e-06 1232p 0 1239p 1e-06 1246p 0 1253p 1e-06 1260p 0 1267p 1e-06 1274p 0 1281p 1e-06 1288p 0 1295p 1e-06 1302p 0 1309p 1e-06 1316p 0 1323p 1e-06 1330p 0 1337p 1e-06 1344p 0 1351p 1e-06 1358p 0 1365p 1e-06 1372p 0 1379p 1e-06 1386p 0 1393p 1e-06 1400p 0 1407p 1e-06 1414p 0 1421p 1e-06 1428p 0 1435p 1e-06 1442p 0 1449p 1e-06 1456p 0 1463p 1e-06 1470p 0 1477p 1e-06 1484p 0 1491p 1e-06 1498p 0 1505p 1e-06 1512p 0 1519p 1e-06 1526p 0 1533p 1e-06 1540p 0 1547p 1e-06 1554p 0 1561p 1e-06 1568p 0 1575p 1e-06 1582p 0 1589p 1e-06 1596p 0 1603p 1e-06 1610p 0 1617p 1e-06 1624p 0 1631p 1e-06 1638p 0 1645p 1e-06 1652p 0 1659p 1e-06 1666p 0 1673p 1e-06 1680p 0 1687p 1e-06 1694p 0 1701p 1e-06 1708p 0 1715p 1e-06 1722p 0 1729p 1e-06 1736p 0 1743p 1e-06 1750p 0 1757p 1e-06 1764p 0 1771p 1e-06 1778p 0 1785p 1e-06 1792p 0 1799p 1e-06 1806p 0 1813p 1e-06 1820p 0 1827p 1e-06 1834p 0 1841p 1e-06 1848p 0 1855p 1e-06 1862p 0 1869p 1e-06 1876p 0 1883p 1e-06 1890p 0 1897p 1e-06 1904p 0 1911p 1e-06 1918p 0 1925p 1e-06 1932p 0 1939p 1e-06 1946p 0 1953p 1e-06 1960p 0 1967p 1e-06 1974p 0 1981p 1e-06 1988p 0 1995p 1e-06 2002p 0 2009p 1e-06 2016p 0 2023p 1e-06 2030p 0 2037p 1e-06 2044p 0 2051p 1e-06 2058p 0 2065p 1e-06 2072p 0 2079p 1e-06 2086p 0 2093p 1e-06 2100p 0 2107p 1e-06 2114p 0 2121p 1e-06 2128p 0 2135p 1e-06 2142p 0 2149p 1e-06 2156p 0 2163p 1e-06 2170p 0 2177p 1e-06 2184p 0 2191p 1e-06 2198p 0 2205p 1e-06 2212p 0 2219p 1e-06 2226p 0 2233p 1e-06 2240p 0 2247p 1e-06 2254p 0 2261p 1e-06 2268p 0 2275p 1e-06 2282p 0 2289p 1e-06 2296p 0 2303p 1e-06 2310p 0 2317p 1e-06 2324p 0 2331p 1e-06 2338p 0 2345p 1e-06 2352p 0 2359p 1e-06 2366p 0 2373p 1e-06 2380p 0 2387p 1e-06 2394p 0 2401p 1e-06 2408p 0 2415p 1e-06 2422p 0 2429p 1e-06 2436p 0 2443p 1e-06 2450p 0 2457p 1e-06 2464p 0 2471p 1e-06 2478p 0 2485p 1e-06 2492p 0 2499p 1e-06 2506p 0 2513p 1e-06 2520p 0 2527p 1e-06 2534p 0 2541p 1e-06 2548p 0 2555p 1e-06 2562p 0 2569p 1e-06 2576p 0 2583p 1e-06 2590p 0 2597p 1e-06 2604p 0 2611p 1e-06 2618p 0 2625p 1e-06 2632p 0 2639p 1e-06 2646p 0 2653p 1e-06 2660p 0 2667p 1e-06 2674p 0 2681p 1e-06 2688p 0 2695p 1e-06 2702p 0 2709p 1e-06 2716p 0 2723p 1e-06 2730p 0 2737p 1e-06 2744p 0 2751p 1e-06 2758p 0 2765p 1e-06 2772p 0 2779p 1e-06 2786p 0 2793p 1e-06 2800p 0 2807p 1e-06 2814p 0 2821p 1e-06 2828p 0 2835p 1e-06 2842p 0 2849p 1e-06 2856p 0 2863p 1e-06 2870p 0 2877p 1e-06 2884p 0 2891p 1e-06 2898p 0 2905p 1e-06 2912p 0 2919p 1e-06 2926p 0 2933p 1e-06 2940p 0 2947p 1e-06 2954p 0 2961p 1e-06 2968p 0 2975p 1e-06 2982p 0 2989p 1e-06 2996p 0 3003p 1e-06 3010p 0 3017p 1e-06 3024p 0 3031p 1e-06 3038p 0 3045p 1e-06 3052p 0 3059p 1e-06 3066p 0 3073p 1e-06 3080p 0 3087p 1e-06 3094p 0 3101p 1e-06 3108p 0 3115p 1e-06 3122p 0 3129p 1e-06 3136p 0 3143p 1e-06 3150p 0 3157p 1e-06 3164p 0 3171p 1e-06 3178p 0 3185p 1e-06 3192p 0 3199p 1e-06 3206p 0 3213p 1e-06 3220p 0 3227p 1e-06 3234p 0 3241p 1e-06 3248p 0 3255p 1e-06 3262p 0 3269p 1e-06 3276p 0 3283p 1e-06 3290p 0 3297p 1e-06 3304p 0 3311p 1e-06 3318p 0 3325p 1e-06 3332p 0 3339p 1e-06 3346p 0 3353p 1e-06 3360p 0 3367p 1e-06 3374p 0 3381p 1e-06 3388p 0 3395p 1e-06 3402p 0 3409p 1e-06 3416p 0 3423p 1e-06 3430p 0 3437p 1e-06 3444p 0 3451p 1e-06 3458p 0 3465p 1e-06 3472p 0 3479p 1e-06 3486p 0 3493p 1e-06 3500p 0 3507p 1e-06 3514p 0 3521p 1e-06 3528p 0 3535p 1e-06 3542p 0 3549p 1e-06 3556p 0 3563p 1e-06 3570p 0 3577p 1e-06 3584p 0 3591p 1e-06 3598p 0 3605p 1e-06 3612p 0 3619p 1e-06 3626p 0 3633p 1e-06 3640p 0 3647p 1e-06 3654p 0 3661p 1e-06 3668p 0 3675p 1e-06 3682p 0 3689p 1e-06 3696p 0 3703p 1e-06 3710p 0 3717p 1e-06 3724p 0 3731p 1e-06 3738p 0 3745p 1e-06 3752p 0 3759p 1e-06 3766p 0 3773p 1e-06 3780p 0 3787p 1e-06 3794p 0 3801p 1e-06 3808p 0 3815p 1e-06 3822p 0 3829p 1e-06 3836p 0 3843p 1e-06 3850p 0 3857p 1e-06 3864p 0 3871p 1e-06 3878p 0 3885p 1e-06 3892p 0 3899p 1e-06 3906p 0 3913p 1e-06 3920p 0 3927p 1e-06 3934p 0 3941p 1e-06 3948p 0 3955p 1e-06 3962p 0 3969p 1e-06 3976p 0 3983p 1e-06 3990p 0 3997p 1e-06 4004p 0 4011p 1e-06 4018p 0 4025p 1e-06 4032p 0 4039p 1e-06 4046p 0 4053p 1e-06 4060p 0 4067p 1e-06 4074p 0 4081p 1e-06 4088p 0 4095p 1e-06 4102p 0 4109p 1e-06 4116p 0 4123p 1e-06 4130p 0 4137p 1e-06 4144p 0 4151p 1e-06 4158p 0 4165p 1e-06 4172p 0 4179p 1e-06 4186p 0 4193p 1e-06 4200p 0 4207p 1e-06 4214p 0 4221p 1e-06 4228p 0 4235p 1e-06 4242p 0 4249p 1e-06 4256p 0 4263p 1e-06 4270p 0 4277p 1e-06 4284p 0 4291p 1e-06 4298p 0 4305p 1e-06 4312p 0 4319p 1e-06 4326p 0 4333p 1e-06 4340p 0 4347p 1e-06 4354p 0 4361p 1e-06 4368p 0 4375p 1e-06 4382p 0 4389p 1e-06 4396p 0 4403p 1e-06 4410p 0 4417p 1e-06 4424p 0 4431p 1e-06 4438p 0 4445p 1e-06 4452p 0 4459p 1e-06 4466p 0 4473p 1e-06 4480p 0 4487p 1e-06 4494p 0) td={start}
Rsteps steps 0 1k
.ends steer_steps
