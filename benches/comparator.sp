comparator trip points at plus and minus vrefp/4

vavdd avdd 0 {vdd}

* reference pin, 25 ohm and 100 nF
vref_src vref_pin 0 1.0
rref vref_pin vrefp 25
cref vrefp 0 100n

* vcm from the bias block
vcm_src vcm_pin 0 {vdd/2}
rcm vcm_pin vcm 5k
ccm vcm 0 2p

* phases at avdd, 100 ohm and 1 ns edges
vph1 ph1_pin 0 pwl(0.00n 0 21.00n 0 22.00n {vdd} 101.33n {vdd} 102.33n 0 187.67n 0 188.67n {vdd} 268.00n {vdd}
+ 269.00n 0 354.34n 0 355.34n {vdd} 434.67n {vdd} 435.67n 0 521.01n 0 522.01n {vdd} 601.35n {vdd}
+ 602.35n 0 687.68n 0 688.68n {vdd} 768.01n {vdd} 769.01n 0 854.35n 0 855.35n {vdd} 934.68n {vdd}
+ 935.68n 0 1021.02n 0 1022.02n {vdd} 1101.36n {vdd} 1102.36n 0 1187.69n 0 1188.69n {vdd} 1268.02n {vdd}
+ 1269.02n 0 1354.36n 0 1355.36n {vdd} 1434.69n {vdd} 1435.69n 0 1521.03n 0 1522.03n {vdd} 1601.37n {vdd}
+ 1602.37n 0 1687.70n 0 1688.70n {vdd} 1768.03n {vdd} 1769.03n 0 1854.37n 0 1855.37n {vdd} 1934.70n {vdd}
+ 1935.70n 0 2021.04n 0 2022.04n {vdd} 2101.38n {vdd} 2102.38n 0 2187.71n 0 2188.71n {vdd} 2268.05n {vdd}
+ 2269.05n 0 2354.38n 0 2355.38n {vdd} 2434.71n {vdd} 2435.71n 0 2521.05n 0 2522.05n {vdd} 2601.38n {vdd}
+ 2602.38n 0 2687.72n 0 2688.72n {vdd} 2768.05n {vdd} 2769.05n 0 2854.39n 0 2855.39n {vdd} 2934.72n {vdd}
+ 2935.72n 0 3021.06n 0 3022.06n {vdd} 3101.39n {vdd} 3102.39n 0 3187.73n 0 3188.73n {vdd} 3268.06n {vdd}
+ 3269.06n 0 3354.40n 0 3355.40n {vdd} 3434.73n {vdd} 3435.73n 0 3521.07n 0 3522.07n {vdd} 3601.40n {vdd}
+ 3602.40n 0 3687.74n 0 3688.74n {vdd} 3768.07n {vdd} 3769.07n 0 3854.41n 0 3855.41n {vdd} 3934.74n {vdd}
+ 3935.74n 0 4021.08n 0 4022.08n {vdd} 4101.41n {vdd} 4102.41n 0 4187.75n 0 4188.75n {vdd} 4268.09n {vdd}
+ 4269.09n 0 4354.42n 0 4355.42n {vdd} 4434.76n {vdd} 4435.76n 0 4521.09n 0 4522.09n {vdd} 4601.42n {vdd}
+ 4602.42n 0 4687.76n 0 4688.76n {vdd} 4768.09n {vdd} 4769.09n 0 4854.43n 0 4855.43n {vdd} 4934.76n {vdd}
+ 4935.76n 0 5021.10n 0 5022.10n {vdd} 5101.43n {vdd} 5102.43n 0 5187.77n 0 5188.77n {vdd} 5268.10n {vdd}
+ 5269.10n 0 5354.44n 0 5355.44n {vdd} 5434.77n {vdd} 5435.77n 0 5521.11n 0 5522.11n {vdd} 5601.44n {vdd}
+ 5602.44n 0 5687.78n 0 5688.78n {vdd} 5768.11n {vdd} 5769.11n 0 5854.45n 0 5855.45n {vdd} 5934.78n {vdd}
+ 5935.78n 0 6021.12n 0 6022.12n {vdd} 6101.45n {vdd} 6102.45n 0 6187.79n 0 6188.79n {vdd} 6268.12n {vdd}
+ 6269.12n 0 6354.46n 0 6355.46n {vdd} 6434.79n {vdd} 6435.79n 0 6521.13n 0 6522.13n {vdd} 6601.46n {vdd}
+ 6602.46n 0 6687.80n 0 6688.80n {vdd} 6768.13n {vdd} 6769.13n 0 6854.47n 0 6855.47n {vdd} 6934.80n {vdd}
+ 6935.80n 0 7021.14n 0 7022.14n {vdd} 7101.47n {vdd} 7102.47n 0 7187.81n 0 7188.81n {vdd} 7268.14n {vdd}
+ 7269.14n 0 7354.48n 0 7355.48n {vdd} 7434.81n {vdd} 7435.81n 0 7521.15n 0 7522.15n {vdd} 7601.48n {vdd}
+ 7602.48n 0 7687.82n 0 7688.82n {vdd} 7768.15n {vdd} 7769.15n 0 7854.49n 0 7855.49n {vdd} 7934.82n {vdd}
+ 7935.82n 0 8021.16n 0 8022.16n {vdd} 8101.49n {vdd} 8102.49n 0 8187.83n 0 8188.83n {vdd} 8268.16n {vdd}
+ 8269.16n 0 8354.50n 0 8355.50n {vdd} 8434.83n {vdd} 8435.83n 0 8521.17n 0 8522.17n {vdd} 8601.50n {vdd}
+ 8602.50n 0 8687.84n 0 8688.84n {vdd} 8768.17n {vdd} 8769.17n 0 8854.51n 0 8855.51n {vdd} 8934.84n {vdd}
+ 8935.84n 0 9021.18n 0 9022.18n {vdd} 9101.51n {vdd} 9102.51n 0 9187.85n 0 9188.85n {vdd} 9268.18n {vdd}
+ 9269.18n 0 9354.52n 0 9355.52n {vdd} 9434.85n {vdd} 9435.85n 0 9521.19n 0 9522.19n {vdd} 9601.52n {vdd}
+ 9602.52n 0 9687.86n 0 9688.86n {vdd} 9768.19n {vdd} 9769.19n 0 9854.53n 0 9855.53n {vdd} 9934.86n {vdd}
+ 9935.86n 0 10021.20n 0 10022.20n {vdd} 10101.53n {vdd} 10102.53n 0 10187.87n 0 10188.87n {vdd} 10268.20n {vdd}
+ 10269.20n 0 10354.54n 0 10355.54n {vdd} 10434.87n {vdd} 10435.87n 0 10521.21n 0 10522.21n {vdd} 10601.54n {vdd}
+ 10602.54n 0 10687.88n 0 10688.88n {vdd} 10768.21n {vdd} 10769.21n 0 10854.55n 0 10855.55n {vdd} 10934.88n {vdd}
+ 10935.88n 0 11021.22n 0 11022.22n {vdd} 11101.55n {vdd} 11102.55n 0 11187.89n 0 11188.89n {vdd} 11268.22n {vdd}
+ 11269.22n 0 11354.56n 0 11355.56n {vdd} 11434.89n {vdd} 11435.89n 0 11521.23n 0 11522.23n {vdd} 11601.56n {vdd}
+ 11602.56n 0 11687.90n 0 11688.90n {vdd} 11768.23n {vdd} 11769.23n 0 11854.57n 0 11855.57n {vdd} 11934.90n {vdd}
+ 11935.90n 0 12021.24n 0 12022.24n {vdd} 12101.57n {vdd} 12102.57n 0 12187.91n 0 12188.91n {vdd} 12268.24n {vdd}
+ 12269.24n 0 12354.58n 0 12355.58n {vdd} 12434.91n {vdd} 12435.91n 0 12521.25n 0 12522.25n {vdd} 12601.58n {vdd}
+ 12602.58n 0 12687.92n 0 12688.92n {vdd} 12768.25n {vdd} 12769.25n 0 12854.59n 0 12855.59n {vdd} 12934.92n {vdd}
+ 12935.92n 0 13021.26n 0 13022.26n {vdd} 13101.59n {vdd} 13102.59n 0 13187.93n 0 13188.93n {vdd} 13268.26n {vdd}
+ 13269.26n 0 13354.60n 0 13355.60n {vdd} 13434.93n {vdd} 13435.93n 0)
rph1 ph1_pin ph1 100
vph1b ph1b_pin 0 pwl(0.00n {vdd} 21.00n {vdd} 22.00n 0 101.33n 0 102.33n {vdd} 187.67n {vdd} 188.67n 0 268.00n 0
+ 269.00n {vdd} 354.34n {vdd} 355.34n 0 434.67n 0 435.67n {vdd} 521.01n {vdd} 522.01n 0 601.35n 0
+ 602.35n {vdd} 687.68n {vdd} 688.68n 0 768.01n 0 769.01n {vdd} 854.35n {vdd} 855.35n 0 934.68n 0
+ 935.68n {vdd} 1021.02n {vdd} 1022.02n 0 1101.36n 0 1102.36n {vdd} 1187.69n {vdd} 1188.69n 0 1268.02n 0
+ 1269.02n {vdd} 1354.36n {vdd} 1355.36n 0 1434.69n 0 1435.69n {vdd} 1521.03n {vdd} 1522.03n 0 1601.37n 0
+ 1602.37n {vdd} 1687.70n {vdd} 1688.70n 0 1768.03n 0 1769.03n {vdd} 1854.37n {vdd} 1855.37n 0 1934.70n 0
+ 1935.70n {vdd} 2021.04n {vdd} 2022.04n 0 2101.38n 0 2102.38n {vdd} 2187.71n {vdd} 2188.71n 0 2268.05n 0
+ 2269.05n {vdd} 2354.38n {vdd} 2355.38n 0 2434.71n 0 2435.71n {vdd} 2521.05n {vdd} 2522.05n 0 2601.38n 0
+ 2602.38n {vdd} 2687.72n {vdd} 2688.72n 0 2768.05n 0 2769.05n {vdd} 2854.39n {vdd} 2855.39n 0 2934.72n 0
+ 2935.72n {vdd} 3021.06n {vdd} 3022.06n 0 3101.39n 0 3102.39n {vdd} 3187.73n {vdd} 3188.73n 0 3268.06n 0
+ 3269.06n {vdd} 3354.40n {vdd} 3355.40n 0 3434.73n 0 3435.73n {vdd} 3521.07n {vdd} 3522.07n 0 3601.40n 0
+ 3602.40n {vdd} 3687.74n {vdd} 3688.74n 0 3768.07n 0 3769.07n {vdd} 3854.41n {vdd} 3855.41n 0 3934.74n 0
+ 3935.74n {vdd} 4021.08n {vdd} 4022.08n 0 4101.41n 0 4102.41n {vdd} 4187.75n {vdd} 4188.75n 0 4268.09n 0
+ 4269.09n {vdd} 4354.42n {vdd} 4355.42n 0 4434.76n 0 4435.76n {vdd} 4521.09n {vdd} 4522.09n 0 4601.42n 0
+ 4602.42n {vdd} 4687.76n {vdd} 4688.76n 0 4768.09n 0 4769.09n {vdd} 4854.43n {vdd} 4855.43n 0 4934.76n 0
+ 4935.76n {vdd} 5021.10n {vdd} 5022.10n 0 5101.43n 0 5102.43n {vdd} 5187.77n {vdd} 5188.77n 0 5268.10n 0
+ 5269.10n {vdd} 5354.44n {vdd} 5355.44n 0 5434.77n 0 5435.77n {vdd} 5521.11n {vdd} 5522.11n 0 5601.44n 0
+ 5602.44n {vdd} 5687.78n {vdd} 5688.78n 0 5768.11n 0 5769.11n {vdd} 5854.45n {vdd} 5855.45n 0 5934.78n 0
+ 5935.78n {vdd} 6021.12n {vdd} 6022.12n 0 6101.45n 0 6102.45n {vdd} 6187.79n {vdd} 6188.79n 0 6268.12n 0
+ 6269.12n {vdd} 6354.46n {vdd} 6355.46n 0 6434.79n 0 6435.79n {vdd} 6521.13n {vdd} 6522.13n 0 6601.46n 0
+ 6602.46n {vdd} 6687.80n {vdd} 6688.80n 0 6768.13n 0 6769.13n {vdd} 6854.47n {vdd} 6855.47n 0 6934.80n 0
+ 6935.80n {vdd} 7021.14n {vdd} 7022.14n 0 7101.47n 0 7102.47n {vdd} 7187.81n {vdd} 7188.81n 0 7268.14n 0
+ 7269.14n {vdd} 7354.48n {vdd} 7355.48n 0 7434.81n 0 7435.81n {vdd} 7521.15n {vdd} 7522.15n 0 7601.48n 0
+ 7602.48n {vdd} 7687.82n {vdd} 7688.82n 0 7768.15n 0 7769.15n {vdd} 7854.49n {vdd} 7855.49n 0 7934.82n 0
+ 7935.82n {vdd} 8021.16n {vdd} 8022.16n 0 8101.49n 0 8102.49n {vdd} 8187.83n {vdd} 8188.83n 0 8268.16n 0
+ 8269.16n {vdd} 8354.50n {vdd} 8355.50n 0 8434.83n 0 8435.83n {vdd} 8521.17n {vdd} 8522.17n 0 8601.50n 0
+ 8602.50n {vdd} 8687.84n {vdd} 8688.84n 0 8768.17n 0 8769.17n {vdd} 8854.51n {vdd} 8855.51n 0 8934.84n 0
+ 8935.84n {vdd} 9021.18n {vdd} 9022.18n 0 9101.51n 0 9102.51n {vdd} 9187.85n {vdd} 9188.85n 0 9268.18n 0
+ 9269.18n {vdd} 9354.52n {vdd} 9355.52n 0 9434.85n 0 9435.85n {vdd} 9521.19n {vdd} 9522.19n 0 9601.52n 0
+ 9602.52n {vdd} 9687.86n {vdd} 9688.86n 0 9768.19n 0 9769.19n {vdd} 9854.53n {vdd} 9855.53n 0 9934.86n 0
+ 9935.86n {vdd} 10021.20n {vdd} 10022.20n 0 10101.53n 0 10102.53n {vdd} 10187.87n {vdd} 10188.87n 0 10268.20n 0
+ 10269.20n {vdd} 10354.54n {vdd} 10355.54n 0 10434.87n 0 10435.87n {vdd} 10521.21n {vdd} 10522.21n 0 10601.54n 0
+ 10602.54n {vdd} 10687.88n {vdd} 10688.88n 0 10768.21n 0 10769.21n {vdd} 10854.55n {vdd} 10855.55n 0 10934.88n 0
+ 10935.88n {vdd} 11021.22n {vdd} 11022.22n 0 11101.55n 0 11102.55n {vdd} 11187.89n {vdd} 11188.89n 0 11268.22n 0
+ 11269.22n {vdd} 11354.56n {vdd} 11355.56n 0 11434.89n 0 11435.89n {vdd} 11521.23n {vdd} 11522.23n 0 11601.56n 0
+ 11602.56n {vdd} 11687.90n {vdd} 11688.90n 0 11768.23n 0 11769.23n {vdd} 11854.57n {vdd} 11855.57n 0 11934.90n 0
+ 11935.90n {vdd} 12021.24n {vdd} 12022.24n 0 12101.57n 0 12102.57n {vdd} 12187.91n {vdd} 12188.91n 0 12268.24n 0
+ 12269.24n {vdd} 12354.58n {vdd} 12355.58n 0 12434.91n 0 12435.91n {vdd} 12521.25n {vdd} 12522.25n 0 12601.58n 0
+ 12602.58n {vdd} 12687.92n {vdd} 12688.92n 0 12768.25n 0 12769.25n {vdd} 12854.59n {vdd} 12855.59n 0 12934.92n 0
+ 12935.92n {vdd} 13021.26n {vdd} 13022.26n 0 13101.59n 0 13102.59n {vdd} 13187.93n {vdd} 13188.93n 0 13268.26n 0
+ 13269.26n {vdd} 13354.60n {vdd} 13355.60n 0 13434.93n 0 13435.93n {vdd})
rph1b ph1b_pin ph1b 100
vph2e ph2e_pin 0 pwl(0.00n 0 103.33n 0 104.33n {vdd} 183.67n {vdd} 184.67n 0 270.00n 0 271.00n {vdd} 350.34n {vdd}
+ 351.34n 0 436.67n 0 437.67n {vdd} 517.01n {vdd} 518.01n 0 603.35n 0 604.35n {vdd} 683.68n {vdd}
+ 684.68n 0 770.01n 0 771.01n {vdd} 850.35n {vdd} 851.35n 0 936.68n 0 937.68n {vdd} 1017.02n {vdd}
+ 1018.02n 0 1103.36n 0 1104.36n {vdd} 1183.69n {vdd} 1184.69n 0 1270.02n 0 1271.02n {vdd} 1350.36n {vdd}
+ 1351.36n 0 1436.69n 0 1437.69n {vdd} 1517.03n {vdd} 1518.03n 0 1603.37n 0 1604.37n {vdd} 1683.70n {vdd}
+ 1684.70n 0 1770.03n 0 1771.03n {vdd} 1850.37n {vdd} 1851.37n 0 1936.70n 0 1937.70n {vdd} 2017.04n {vdd}
+ 2018.04n 0 2103.38n 0 2104.38n {vdd} 2183.71n {vdd} 2184.71n 0 2270.05n 0 2271.05n {vdd} 2350.38n {vdd}
+ 2351.38n 0 2436.71n 0 2437.71n {vdd} 2517.05n {vdd} 2518.05n 0 2603.38n 0 2604.38n {vdd} 2683.72n {vdd}
+ 2684.72n 0 2770.05n 0 2771.05n {vdd} 2850.39n {vdd} 2851.39n 0 2936.72n 0 2937.72n {vdd} 3017.06n {vdd}
+ 3018.06n 0 3103.39n 0 3104.39n {vdd} 3183.73n {vdd} 3184.73n 0 3270.06n 0 3271.06n {vdd} 3350.40n {vdd}
+ 3351.40n 0 3436.73n 0 3437.73n {vdd} 3517.07n {vdd} 3518.07n 0 3603.40n 0 3604.40n {vdd} 3683.74n {vdd}
+ 3684.74n 0 3770.07n 0 3771.07n {vdd} 3850.41n {vdd} 3851.41n 0 3936.74n 0 3937.74n {vdd} 4017.08n {vdd}
+ 4018.08n 0 4103.41n 0 4104.41n {vdd} 4183.75n {vdd} 4184.75n 0 4270.09n 0 4271.09n {vdd} 4350.42n {vdd}
+ 4351.42n 0 4436.76n 0 4437.76n {vdd} 4517.09n {vdd} 4518.09n 0 4603.42n 0 4604.42n {vdd} 4683.76n {vdd}
+ 4684.76n 0 4770.09n 0 4771.09n {vdd} 4850.43n {vdd} 4851.43n 0 4936.76n 0 4937.76n {vdd} 5017.10n {vdd}
+ 5018.10n 0 5103.43n 0 5104.43n {vdd} 5183.77n {vdd} 5184.77n 0 5270.10n 0 5271.10n {vdd} 5350.44n {vdd}
+ 5351.44n 0 5436.77n 0 5437.77n {vdd} 5517.11n {vdd} 5518.11n 0 5603.44n 0 5604.44n {vdd} 5683.78n {vdd}
+ 5684.78n 0 5770.11n 0 5771.11n {vdd} 5850.45n {vdd} 5851.45n 0 5936.78n 0 5937.78n {vdd} 6017.12n {vdd}
+ 6018.12n 0 6103.45n 0 6104.45n {vdd} 6183.79n {vdd} 6184.79n 0 6270.12n 0 6271.12n {vdd} 6350.46n {vdd}
+ 6351.46n 0 6436.79n 0 6437.79n {vdd} 6517.13n {vdd} 6518.13n 0 6603.46n 0 6604.46n {vdd} 6683.80n {vdd}
+ 6684.80n 0 6770.13n 0 6771.13n {vdd} 6850.47n {vdd} 6851.47n 0 6936.80n 0 6937.80n {vdd} 7017.14n {vdd}
+ 7018.14n 0 7103.47n 0 7104.47n {vdd} 7183.81n {vdd} 7184.81n 0 7270.14n 0 7271.14n {vdd} 7350.48n {vdd}
+ 7351.48n 0 7436.81n 0 7437.81n {vdd} 7517.15n {vdd} 7518.15n 0 7603.48n 0 7604.48n {vdd} 7683.82n {vdd}
+ 7684.82n 0 7770.15n 0 7771.15n {vdd} 7850.49n {vdd} 7851.49n 0 7936.82n 0 7937.82n {vdd} 8017.16n {vdd}
+ 8018.16n 0 8103.49n 0 8104.49n {vdd} 8183.83n {vdd} 8184.83n 0 8270.16n 0 8271.16n {vdd} 8350.50n {vdd}
+ 8351.50n 0 8436.83n 0 8437.83n {vdd} 8517.17n {vdd} 8518.17n 0 8603.50n 0 8604.50n {vdd} 8683.84n {vdd}
+ 8684.84n 0 8770.17n 0 8771.17n {vdd} 8850.51n {vdd} 8851.51n 0 8936.84n 0 8937.84n {vdd} 9017.18n {vdd}
+ 9018.18n 0 9103.51n 0 9104.51n {vdd} 9183.85n {vdd} 9184.85n 0 9270.18n 0 9271.18n {vdd} 9350.52n {vdd}
+ 9351.52n 0 9436.85n 0 9437.85n {vdd} 9517.19n {vdd} 9518.19n 0 9603.52n 0 9604.52n {vdd} 9683.86n {vdd}
+ 9684.86n 0 9770.19n 0 9771.19n {vdd} 9850.53n {vdd} 9851.53n 0 9936.86n 0 9937.86n {vdd} 10017.20n {vdd}
+ 10018.20n 0 10103.53n 0 10104.53n {vdd} 10183.87n {vdd} 10184.87n 0 10270.20n 0 10271.20n {vdd} 10350.54n {vdd}
+ 10351.54n 0 10436.87n 0 10437.87n {vdd} 10517.21n {vdd} 10518.21n 0 10603.54n 0 10604.54n {vdd} 10683.88n {vdd}
+ 10684.88n 0 10770.21n 0 10771.21n {vdd} 10850.55n {vdd} 10851.55n 0 10936.88n 0 10937.88n {vdd} 11017.22n {vdd}
+ 11018.22n 0 11103.55n 0 11104.55n {vdd} 11183.89n {vdd} 11184.89n 0 11270.22n 0 11271.22n {vdd} 11350.56n {vdd}
+ 11351.56n 0 11436.89n 0 11437.89n {vdd} 11517.23n {vdd} 11518.23n 0 11603.56n 0 11604.56n {vdd} 11683.90n {vdd}
+ 11684.90n 0 11770.23n 0 11771.23n {vdd} 11850.57n {vdd} 11851.57n 0 11936.90n 0 11937.90n {vdd} 12017.24n {vdd}
+ 12018.24n 0 12103.57n 0 12104.57n {vdd} 12183.91n {vdd} 12184.91n 0 12270.24n 0 12271.24n {vdd} 12350.58n {vdd}
+ 12351.58n 0 12436.91n 0 12437.91n {vdd} 12517.25n {vdd} 12518.25n 0 12603.58n 0 12604.58n {vdd} 12683.92n {vdd}
+ 12684.92n 0 12770.25n 0 12771.25n {vdd} 12850.59n {vdd} 12851.59n 0 12936.92n 0 12937.92n {vdd} 13017.26n {vdd}
+ 13018.26n 0 13103.59n 0 13104.59n {vdd} 13183.93n {vdd} 13184.93n 0 13270.26n 0 13271.26n {vdd} 13350.60n {vdd}
+ 13351.60n 0 13436.93n 0 13437.93n {vdd} 13517.27n {vdd} 13518.27n 0)
rph2e ph2e_pin ph2e 100
vph2eb ph2eb_pin 0 pwl(0.00n {vdd} 103.33n {vdd} 104.33n 0 183.67n 0 184.67n {vdd} 270.00n {vdd} 271.00n 0 350.34n 0
+ 351.34n {vdd} 436.67n {vdd} 437.67n 0 517.01n 0 518.01n {vdd} 603.35n {vdd} 604.35n 0 683.68n 0
+ 684.68n {vdd} 770.01n {vdd} 771.01n 0 850.35n 0 851.35n {vdd} 936.68n {vdd} 937.68n 0 1017.02n 0
+ 1018.02n {vdd} 1103.36n {vdd} 1104.36n 0 1183.69n 0 1184.69n {vdd} 1270.02n {vdd} 1271.02n 0 1350.36n 0
+ 1351.36n {vdd} 1436.69n {vdd} 1437.69n 0 1517.03n 0 1518.03n {vdd} 1603.37n {vdd} 1604.37n 0 1683.70n 0
+ 1684.70n {vdd} 1770.03n {vdd} 1771.03n 0 1850.37n 0 1851.37n {vdd} 1936.70n {vdd} 1937.70n 0 2017.04n 0
+ 2018.04n {vdd} 2103.38n {vdd} 2104.38n 0 2183.71n 0 2184.71n {vdd} 2270.05n {vdd} 2271.05n 0 2350.38n 0
+ 2351.38n {vdd} 2436.71n {vdd} 2437.71n 0 2517.05n 0 2518.05n {vdd} 2603.38n {vdd} 2604.38n 0 2683.72n 0
+ 2684.72n {vdd} 2770.05n {vdd} 2771.05n 0 2850.39n 0 2851.39n {vdd} 2936.72n {vdd} 2937.72n 0 3017.06n 0
+ 3018.06n {vdd} 3103.39n {vdd} 3104.39n 0 3183.73n 0 3184.73n {vdd} 3270.06n {vdd} 3271.06n 0 3350.40n 0
+ 3351.40n {vdd} 3436.73n {vdd} 3437.73n 0 3517.07n 0 3518.07n {vdd} 3603.40n {vdd} 3604.40n 0 3683.74n 0
+ 3684.74n {vdd} 3770.07n {vdd} 3771.07n 0 3850.41n 0 3851.41n {vdd} 3936.74n {vdd} 3937.74n 0 4017.08n 0
+ 4018.08n {vdd} 4103.41n {vdd} 4104.41n 0 4183.75n 0 4184.75n {vdd} 4270.09n {vdd} 4271.09n 0 4350.42n 0
+ 4351.42n {vdd} 4436.76n {vdd} 4437.76n 0 4517.09n 0 4518.09n {vdd} 4603.42n {vdd} 4604.42n 0 4683.76n 0
+ 4684.76n {vdd} 4770.09n {vdd} 4771.09n 0 4850.43n 0 4851.43n {vdd} 4936.76n {vdd} 4937.76n 0 5017.10n 0
+ 5018.10n {vdd} 5103.43n {vdd} 5104.43n 0 5183.77n 0 5184.77n {vdd} 5270.10n {vdd} 5271.10n 0 5350.44n 0
+ 5351.44n {vdd} 5436.77n {vdd} 5437.77n 0 5517.11n 0 5518.11n {vdd} 5603.44n {vdd} 5604.44n 0 5683.78n 0
+ 5684.78n {vdd} 5770.11n {vdd} 5771.11n 0 5850.45n 0 5851.45n {vdd} 5936.78n {vdd} 5937.78n 0 6017.12n 0
+ 6018.12n {vdd} 6103.45n {vdd} 6104.45n 0 6183.79n 0 6184.79n {vdd} 6270.12n {vdd} 6271.12n 0 6350.46n 0
+ 6351.46n {vdd} 6436.79n {vdd} 6437.79n 0 6517.13n 0 6518.13n {vdd} 6603.46n {vdd} 6604.46n 0 6683.80n 0
+ 6684.80n {vdd} 6770.13n {vdd} 6771.13n 0 6850.47n 0 6851.47n {vdd} 6936.80n {vdd} 6937.80n 0 7017.14n 0
+ 7018.14n {vdd} 7103.47n {vdd} 7104.47n 0 7183.81n 0 7184.81n {vdd} 7270.14n {vdd} 7271.14n 0 7350.48n 0
+ 7351.48n {vdd} 7436.81n {vdd} 7437.81n 0 7517.15n 0 7518.15n {vdd} 7603.48n {vdd} 7604.48n 0 7683.82n 0
+ 7684.82n {vdd} 7770.15n {vdd} 7771.15n 0 7850.49n 0 7851.49n {vdd} 7936.82n {vdd} 7937.82n 0 8017.16n 0
+ 8018.16n {vdd} 8103.49n {vdd} 8104.49n 0 8183.83n 0 8184.83n {vdd} 8270.16n {vdd} 8271.16n 0 8350.50n 0
+ 8351.50n {vdd} 8436.83n {vdd} 8437.83n 0 8517.17n 0 8518.17n {vdd} 8603.50n {vdd} 8604.50n 0 8683.84n 0
+ 8684.84n {vdd} 8770.17n {vdd} 8771.17n 0 8850.51n 0 8851.51n {vdd} 8936.84n {vdd} 8937.84n 0 9017.18n 0
+ 9018.18n {vdd} 9103.51n {vdd} 9104.51n 0 9183.85n 0 9184.85n {vdd} 9270.18n {vdd} 9271.18n 0 9350.52n 0
+ 9351.52n {vdd} 9436.85n {vdd} 9437.85n 0 9517.19n 0 9518.19n {vdd} 9603.52n {vdd} 9604.52n 0 9683.86n 0
+ 9684.86n {vdd} 9770.19n {vdd} 9771.19n 0 9850.53n 0 9851.53n {vdd} 9936.86n {vdd} 9937.86n 0 10017.20n 0
+ 10018.20n {vdd} 10103.53n {vdd} 10104.53n 0 10183.87n 0 10184.87n {vdd} 10270.20n {vdd} 10271.20n 0 10350.54n 0
+ 10351.54n {vdd} 10436.87n {vdd} 10437.87n 0 10517.21n 0 10518.21n {vdd} 10603.54n {vdd} 10604.54n 0 10683.88n 0
+ 10684.88n {vdd} 10770.21n {vdd} 10771.21n 0 10850.55n 0 10851.55n {vdd} 10936.88n {vdd} 10937.88n 0 11017.22n 0
+ 11018.22n {vdd} 11103.55n {vdd} 11104.55n 0 11183.89n 0 11184.89n {vdd} 11270.22n {vdd} 11271.22n 0 11350.56n 0
+ 11351.56n {vdd} 11436.89n {vdd} 11437.89n 0 11517.23n 0 11518.23n {vdd} 11603.56n {vdd} 11604.56n 0 11683.90n 0
+ 11684.90n {vdd} 11770.23n {vdd} 11771.23n 0 11850.57n 0 11851.57n {vdd} 11936.90n {vdd} 11937.90n 0 12017.24n 0
+ 12018.24n {vdd} 12103.57n {vdd} 12104.57n 0 12183.91n 0 12184.91n {vdd} 12270.24n {vdd} 12271.24n 0 12350.58n 0
+ 12351.58n {vdd} 12436.91n {vdd} 12437.91n 0 12517.25n 0 12518.25n {vdd} 12603.58n {vdd} 12604.58n 0 12683.92n 0
+ 12684.92n {vdd} 12770.25n {vdd} 12771.25n 0 12850.59n 0 12851.59n {vdd} 12936.92n {vdd} 12937.92n 0 13017.26n 0
+ 13018.26n {vdd} 13103.59n {vdd} 13104.59n 0 13183.93n 0 13184.93n {vdd} 13270.26n {vdd} 13271.26n 0 13350.60n 0
+ 13351.60n {vdd} 13436.93n {vdd} 13437.93n 0 13517.27n 0 13518.27n {vdd})
rph2eb ph2eb_pin ph2eb 100
vcin cin_pin 0 pwl(0.00n 0 6770.13n 0 6771.13n {vdd} 6851.47n {vdd} 6852.47n 0 6936.80n 0 6937.80n {vdd} 7018.14n {vdd}
+ 7019.14n 0 7103.47n 0 7104.47n {vdd} 7184.81n {vdd} 7185.81n 0 7270.14n 0 7271.14n {vdd} 7351.48n {vdd}
+ 7352.48n 0 7436.81n 0 7437.81n {vdd} 7518.15n {vdd} 7519.15n 0 7603.48n 0 7604.48n {vdd} 7684.82n {vdd}
+ 7685.82n 0 7770.15n 0 7771.15n {vdd} 7851.49n {vdd} 7852.49n 0 7936.82n 0 7937.82n {vdd} 8018.16n {vdd}
+ 8019.16n 0 8103.49n 0 8104.49n {vdd} 8184.83n {vdd} 8185.83n 0 8270.16n 0 8271.16n {vdd} 8351.50n {vdd}
+ 8352.50n 0 8436.83n 0 8437.83n {vdd} 8518.17n {vdd} 8519.17n 0 8603.50n 0 8604.50n {vdd} 8684.84n {vdd}
+ 8685.84n 0 8770.17n 0 8771.17n {vdd} 8851.51n {vdd} 8852.51n 0 8936.84n 0 8937.84n {vdd} 9018.18n {vdd}
+ 9019.18n 0 9103.51n 0 9104.51n {vdd} 9184.85n {vdd} 9185.85n 0 9270.18n 0 9271.18n {vdd} 9351.52n {vdd}
+ 9352.52n 0 9436.85n 0 9437.85n {vdd} 9518.19n {vdd} 9519.19n 0 9603.52n 0 9604.52n {vdd} 9684.86n {vdd}
+ 9685.86n 0 9770.19n 0 9771.19n {vdd} 9851.53n {vdd} 9852.53n 0 9936.86n 0 9937.86n {vdd} 10018.20n {vdd}
+ 10019.20n 0 10103.53n 0 10104.53n {vdd} 10184.87n {vdd} 10185.87n 0 10270.20n 0 10271.20n {vdd} 10351.54n {vdd}
+ 10352.54n 0 10436.87n 0 10437.87n {vdd} 10518.21n {vdd} 10519.21n 0 10603.54n 0 10604.54n {vdd} 10684.88n {vdd}
+ 10685.88n 0 10770.21n 0 10771.21n {vdd} 10851.55n {vdd} 10852.55n 0 10936.88n 0 10937.88n {vdd} 11018.22n {vdd}
+ 11019.22n 0 11103.55n 0 11104.55n {vdd} 11184.89n {vdd} 11185.89n 0 11270.22n 0 11271.22n {vdd} 11351.56n {vdd}
+ 11352.56n 0 11436.89n 0 11437.89n {vdd} 11518.23n {vdd} 11519.23n 0 11603.56n 0 11604.56n {vdd} 11684.90n {vdd}
+ 11685.90n 0 11770.23n 0 11771.23n {vdd} 11851.57n {vdd} 11852.57n 0 11936.90n 0 11937.90n {vdd} 12018.24n {vdd}
+ 12019.24n 0 12103.57n 0 12104.57n {vdd} 12184.91n {vdd} 12185.91n 0 12270.24n 0 12271.24n {vdd} 12351.58n {vdd}
+ 12352.58n 0 12436.91n 0 12437.91n {vdd} 12518.25n {vdd} 12519.25n 0 12603.58n 0 12604.58n {vdd} 12684.92n {vdd}
+ 12685.92n 0 12770.25n 0 12771.25n {vdd} 12851.59n {vdd} 12852.59n 0 12936.92n 0 12937.92n {vdd} 13018.26n {vdd}
+ 13019.26n 0 13103.59n 0 13104.59n {vdd} 13184.93n {vdd} 13185.93n 0 13270.26n 0 13271.26n {vdd} 13351.60n {vdd}
+ 13352.60n 0 13436.93n 0 13437.93n {vdd} 13518.27n {vdd} 13519.27n 0)
rcin cin_pin cin 100
vcinb cinb_pin 0 pwl(0.00n {vdd} 6770.13n {vdd} 6771.13n 0 6851.47n 0 6852.47n {vdd} 6936.80n {vdd} 6937.80n 0 7018.14n 0
+ 7019.14n {vdd} 7103.47n {vdd} 7104.47n 0 7184.81n 0 7185.81n {vdd} 7270.14n {vdd} 7271.14n 0 7351.48n 0
+ 7352.48n {vdd} 7436.81n {vdd} 7437.81n 0 7518.15n 0 7519.15n {vdd} 7603.48n {vdd} 7604.48n 0 7684.82n 0
+ 7685.82n {vdd} 7770.15n {vdd} 7771.15n 0 7851.49n 0 7852.49n {vdd} 7936.82n {vdd} 7937.82n 0 8018.16n 0
+ 8019.16n {vdd} 8103.49n {vdd} 8104.49n 0 8184.83n 0 8185.83n {vdd} 8270.16n {vdd} 8271.16n 0 8351.50n 0
+ 8352.50n {vdd} 8436.83n {vdd} 8437.83n 0 8518.17n 0 8519.17n {vdd} 8603.50n {vdd} 8604.50n 0 8684.84n 0
+ 8685.84n {vdd} 8770.17n {vdd} 8771.17n 0 8851.51n 0 8852.51n {vdd} 8936.84n {vdd} 8937.84n 0 9018.18n 0
+ 9019.18n {vdd} 9103.51n {vdd} 9104.51n 0 9184.85n 0 9185.85n {vdd} 9270.18n {vdd} 9271.18n 0 9351.52n 0
+ 9352.52n {vdd} 9436.85n {vdd} 9437.85n 0 9518.19n 0 9519.19n {vdd} 9603.52n {vdd} 9604.52n 0 9684.86n 0
+ 9685.86n {vdd} 9770.19n {vdd} 9771.19n 0 9851.53n 0 9852.53n {vdd} 9936.86n {vdd} 9937.86n 0 10018.20n 0
+ 10019.20n {vdd} 10103.53n {vdd} 10104.53n 0 10184.87n 0 10185.87n {vdd} 10270.20n {vdd} 10271.20n 0 10351.54n 0
+ 10352.54n {vdd} 10436.87n {vdd} 10437.87n 0 10518.21n 0 10519.21n {vdd} 10603.54n {vdd} 10604.54n 0 10684.88n 0
+ 10685.88n {vdd} 10770.21n {vdd} 10771.21n 0 10851.55n 0 10852.55n {vdd} 10936.88n {vdd} 10937.88n 0 11018.22n 0
+ 11019.22n {vdd} 11103.55n {vdd} 11104.55n 0 11184.89n 0 11185.89n {vdd} 11270.22n {vdd} 11271.22n 0 11351.56n 0
+ 11352.56n {vdd} 11436.89n {vdd} 11437.89n 0 11518.23n 0 11519.23n {vdd} 11603.56n {vdd} 11604.56n 0 11684.90n 0
+ 11685.90n {vdd} 11770.23n {vdd} 11771.23n 0 11851.57n 0 11852.57n {vdd} 11936.90n {vdd} 11937.90n 0 12018.24n 0
+ 12019.24n {vdd} 12103.57n {vdd} 12104.57n 0 12184.91n 0 12185.91n {vdd} 12270.24n {vdd} 12271.24n 0 12351.58n 0
+ 12352.58n {vdd} 12436.91n {vdd} 12437.91n 0 12518.25n 0 12519.25n {vdd} 12603.58n {vdd} 12604.58n 0 12684.92n 0
+ 12685.92n {vdd} 12770.25n {vdd} 12771.25n 0 12851.59n 0 12852.59n {vdd} 12936.92n {vdd} 12937.92n 0 13018.26n 0
+ 13019.26n {vdd} 13103.59n {vdd} 13104.59n 0 13184.93n 0 13185.93n {vdd} 13270.26n {vdd} 13271.26n 0 13351.60n 0
+ 13352.60n {vdd} 13436.93n {vdd} 13437.93n 0 13518.27n 0 13519.27n {vdd})
rcinb cinb_pin cinb 100
vcres cres_pin 0 pwl(0.00n 0 103.33n 0 104.33n {vdd} 184.67n {vdd} 185.67n 0 270.00n 0 271.00n {vdd} 351.34n {vdd}
+ 352.34n 0 436.67n 0 437.67n {vdd} 518.01n {vdd} 519.01n 0 603.35n 0 604.35n {vdd} 684.68n {vdd}
+ 685.68n 0 770.01n 0 771.01n {vdd} 851.35n {vdd} 852.35n 0 936.68n 0 937.68n {vdd} 1018.02n {vdd}
+ 1019.02n 0 1103.36n 0 1104.36n {vdd} 1184.69n {vdd} 1185.69n 0 1270.02n 0 1271.02n {vdd} 1351.36n {vdd}
+ 1352.36n 0 1436.69n 0 1437.69n {vdd} 1518.03n {vdd} 1519.03n 0 1603.37n 0 1604.37n {vdd} 1684.70n {vdd}
+ 1685.70n 0 1770.03n 0 1771.03n {vdd} 1851.37n {vdd} 1852.37n 0 1936.70n 0 1937.70n {vdd} 2018.04n {vdd}
+ 2019.04n 0 2103.38n 0 2104.38n {vdd} 2184.71n {vdd} 2185.71n 0 2270.05n 0 2271.05n {vdd} 2351.38n {vdd}
+ 2352.38n 0 2436.71n 0 2437.71n {vdd} 2518.05n {vdd} 2519.05n 0 2603.38n 0 2604.38n {vdd} 2684.72n {vdd}
+ 2685.72n 0 2770.05n 0 2771.05n {vdd} 2851.39n {vdd} 2852.39n 0 2936.72n 0 2937.72n {vdd} 3018.06n {vdd}
+ 3019.06n 0 3103.39n 0 3104.39n {vdd} 3184.73n {vdd} 3185.73n 0 3270.06n 0 3271.06n {vdd} 3351.40n {vdd}
+ 3352.40n 0 3436.73n 0 3437.73n {vdd} 3518.07n {vdd} 3519.07n 0 3603.40n 0 3604.40n {vdd} 3684.74n {vdd}
+ 3685.74n 0 3770.07n 0 3771.07n {vdd} 3851.41n {vdd} 3852.41n 0 3936.74n 0 3937.74n {vdd} 4018.08n {vdd}
+ 4019.08n 0 4103.41n 0 4104.41n {vdd} 4184.75n {vdd} 4185.75n 0 4270.09n 0 4271.09n {vdd} 4351.42n {vdd}
+ 4352.42n 0 4436.76n 0 4437.76n {vdd} 4518.09n {vdd} 4519.09n 0 4603.42n 0 4604.42n {vdd} 4684.76n {vdd}
+ 4685.76n 0 4770.09n 0 4771.09n {vdd} 4851.43n {vdd} 4852.43n 0 4936.76n 0 4937.76n {vdd} 5018.10n {vdd}
+ 5019.10n 0 5103.43n 0 5104.43n {vdd} 5184.77n {vdd} 5185.77n 0 5270.10n 0 5271.10n {vdd} 5351.44n {vdd}
+ 5352.44n 0 5436.77n 0 5437.77n {vdd} 5518.11n {vdd} 5519.11n 0 5603.44n 0 5604.44n {vdd} 5684.78n {vdd}
+ 5685.78n 0 5770.11n 0 5771.11n {vdd} 5851.45n {vdd} 5852.45n 0 5936.78n 0 5937.78n {vdd} 6018.12n {vdd}
+ 6019.12n 0 6103.45n 0 6104.45n {vdd} 6184.79n {vdd} 6185.79n 0 6270.12n 0 6271.12n {vdd} 6351.46n {vdd}
+ 6352.46n 0 6436.79n 0 6437.79n {vdd} 6518.13n {vdd} 6519.13n 0 6603.46n 0 6604.46n {vdd} 6684.80n {vdd}
+ 6685.80n 0)
rcres cres_pin cres 100
vcresb cresb_pin 0 pwl(0.00n {vdd} 103.33n {vdd} 104.33n 0 184.67n 0 185.67n {vdd} 270.00n {vdd} 271.00n 0 351.34n 0
+ 352.34n {vdd} 436.67n {vdd} 437.67n 0 518.01n 0 519.01n {vdd} 603.35n {vdd} 604.35n 0 684.68n 0
+ 685.68n {vdd} 770.01n {vdd} 771.01n 0 851.35n 0 852.35n {vdd} 936.68n {vdd} 937.68n 0 1018.02n 0
+ 1019.02n {vdd} 1103.36n {vdd} 1104.36n 0 1184.69n 0 1185.69n {vdd} 1270.02n {vdd} 1271.02n 0 1351.36n 0
+ 1352.36n {vdd} 1436.69n {vdd} 1437.69n 0 1518.03n 0 1519.03n {vdd} 1603.37n {vdd} 1604.37n 0 1684.70n 0
+ 1685.70n {vdd} 1770.03n {vdd} 1771.03n 0 1851.37n 0 1852.37n {vdd} 1936.70n {vdd} 1937.70n 0 2018.04n 0
+ 2019.04n {vdd} 2103.38n {vdd} 2104.38n 0 2184.71n 0 2185.71n {vdd} 2270.05n {vdd} 2271.05n 0 2351.38n 0
+ 2352.38n {vdd} 2436.71n {vdd} 2437.71n 0 2518.05n 0 2519.05n {vdd} 2603.38n {vdd} 2604.38n 0 2684.72n 0
+ 2685.72n {vdd} 2770.05n {vdd} 2771.05n 0 2851.39n 0 2852.39n {vdd} 2936.72n {vdd} 2937.72n 0 3018.06n 0
+ 3019.06n {vdd} 3103.39n {vdd} 3104.39n 0 3184.73n 0 3185.73n {vdd} 3270.06n {vdd} 3271.06n 0 3351.40n 0
+ 3352.40n {vdd} 3436.73n {vdd} 3437.73n 0 3518.07n 0 3519.07n {vdd} 3603.40n {vdd} 3604.40n 0 3684.74n 0
+ 3685.74n {vdd} 3770.07n {vdd} 3771.07n 0 3851.41n 0 3852.41n {vdd} 3936.74n {vdd} 3937.74n 0 4018.08n 0
+ 4019.08n {vdd} 4103.41n {vdd} 4104.41n 0 4184.75n 0 4185.75n {vdd} 4270.09n {vdd} 4271.09n 0 4351.42n 0
+ 4352.42n {vdd} 4436.76n {vdd} 4437.76n 0 4518.09n 0 4519.09n {vdd} 4603.42n {vdd} 4604.42n 0 4684.76n 0
+ 4685.76n {vdd} 4770.09n {vdd} 4771.09n 0 4851.43n 0 4852.43n {vdd} 4936.76n {vdd} 4937.76n 0 5018.10n 0
+ 5019.10n {vdd} 5103.43n {vdd} 5104.43n 0 5184.77n 0 5185.77n {vdd} 5270.10n {vdd} 5271.10n 0 5351.44n 0
+ 5352.44n {vdd} 5436.77n {vdd} 5437.77n 0 5518.11n 0 5519.11n {vdd} 5603.44n {vdd} 5604.44n 0 5684.78n 0
+ 5685.78n {vdd} 5770.11n {vdd} 5771.11n 0 5851.45n 0 5852.45n {vdd} 5936.78n {vdd} 5937.78n 0 6018.12n 0
+ 6019.12n {vdd} 6103.45n {vdd} 6104.45n 0 6184.79n 0 6185.79n {vdd} 6270.12n {vdd} 6271.12n 0 6351.46n 0
+ 6352.46n {vdd} 6436.79n {vdd} 6437.79n 0 6518.13n 0 6519.13n {vdd} 6603.46n {vdd} 6604.46n 0 6684.80n 0
+ 6685.80n {vdd})
rcresb cresb_pin cresb 100

* residue staircase from the ota, 5 mV a cycle through 150 to 345 mV
vres_p res_p_pin 0 pwl(0.00n {vdd/2+0.07500} 228.34n {vdd/2+0.07500} 229.34n {vdd/2+0.07750} 395.01n {vdd/2+0.07750} 396.01n {vdd/2+0.08000} 561.68n {vdd/2+0.08000} 562.68n {vdd/2+0.08250} 728.35n {vdd/2+0.08250}
+ 729.35n {vdd/2+0.08500} 895.02n {vdd/2+0.08500} 896.02n {vdd/2+0.08750} 1061.69n {vdd/2+0.08750} 1062.69n {vdd/2+0.09000} 1228.36n {vdd/2+0.09000} 1229.36n {vdd/2+0.09250} 1395.03n {vdd/2+0.09250}
+ 1396.03n {vdd/2+0.09500} 1561.70n {vdd/2+0.09500} 1562.70n {vdd/2+0.09750} 1728.37n {vdd/2+0.09750} 1729.37n {vdd/2+0.10000} 1895.04n {vdd/2+0.10000} 1896.04n {vdd/2+0.10250} 2061.71n {vdd/2+0.10250}
+ 2062.71n {vdd/2+0.10500} 2228.38n {vdd/2+0.10500} 2229.38n {vdd/2+0.10750} 2395.05n {vdd/2+0.10750} 2396.05n {vdd/2+0.11000} 2561.72n {vdd/2+0.11000} 2562.72n {vdd/2+0.11250} 2728.39n {vdd/2+0.11250}
+ 2729.39n {vdd/2+0.11500} 2895.06n {vdd/2+0.11500} 2896.06n {vdd/2+0.11750} 3061.73n {vdd/2+0.11750} 3062.73n {vdd/2+0.12000} 3228.40n {vdd/2+0.12000} 3229.40n {vdd/2+0.12250} 3395.07n {vdd/2+0.12250}
+ 3396.07n {vdd/2+0.12500} 3561.74n {vdd/2+0.12500} 3562.74n {vdd/2+0.12750} 3728.41n {vdd/2+0.12750} 3729.41n {vdd/2+0.13000} 3895.08n {vdd/2+0.13000} 3896.08n {vdd/2+0.13250} 4061.75n {vdd/2+0.13250}
+ 4062.75n {vdd/2+0.13500} 4228.42n {vdd/2+0.13500} 4229.42n {vdd/2+0.13750} 4395.09n {vdd/2+0.13750} 4396.09n {vdd/2+0.14000} 4561.76n {vdd/2+0.14000} 4562.76n {vdd/2+0.14250} 4728.43n {vdd/2+0.14250}
+ 4729.43n {vdd/2+0.14500} 4895.10n {vdd/2+0.14500} 4896.10n {vdd/2+0.14750} 5061.77n {vdd/2+0.14750} 5062.77n {vdd/2+0.15000} 5228.44n {vdd/2+0.15000} 5229.44n {vdd/2+0.15250} 5395.11n {vdd/2+0.15250}
+ 5396.11n {vdd/2+0.15500} 5561.78n {vdd/2+0.15500} 5562.78n {vdd/2+0.15750} 5728.45n {vdd/2+0.15750} 5729.45n {vdd/2+0.16000} 5895.12n {vdd/2+0.16000} 5896.12n {vdd/2+0.16250} 6061.79n {vdd/2+0.16250}
+ 6062.79n {vdd/2+0.16500} 6228.46n {vdd/2+0.16500} 6229.46n {vdd/2+0.16750} 6395.13n {vdd/2+0.16750} 6396.13n {vdd/2+0.17000} 6561.80n {vdd/2+0.17000} 6562.80n {vdd/2+0.17250} 6728.47n {vdd/2+0.17250}
+ 6729.47n {vdd/2+0.17250} 6895.14n {vdd/2+0.17250} 6896.14n {vdd/2+0.17250} 7061.81n {vdd/2+0.17250} 7062.81n {vdd/2+0.17250} 7228.48n {vdd/2+0.17250} 7229.48n {vdd/2+0.17250} 7395.15n {vdd/2+0.17250}
+ 7396.15n {vdd/2+0.17250} 7561.82n {vdd/2+0.17250} 7562.82n {vdd/2+0.17250} 7728.49n {vdd/2+0.17250} 7729.49n {vdd/2+0.17250} 7895.16n {vdd/2+0.17250} 7896.16n {vdd/2+0.17250} 8061.83n {vdd/2+0.17250}
+ 8062.83n {vdd/2+0.17250} 8228.50n {vdd/2+0.17250} 8229.50n {vdd/2+0.17250} 8395.17n {vdd/2+0.17250} 8396.17n {vdd/2+0.17250} 8561.84n {vdd/2+0.17250} 8562.84n {vdd/2+0.17250} 8728.51n {vdd/2+0.17250}
+ 8729.51n {vdd/2+0.17250} 8895.18n {vdd/2+0.17250} 8896.18n {vdd/2+0.17250} 9061.85n {vdd/2+0.17250} 9062.85n {vdd/2+0.17250} 9228.52n {vdd/2+0.17250} 9229.52n {vdd/2+0.17250} 9395.19n {vdd/2+0.17250}
+ 9396.19n {vdd/2+0.17250} 9561.86n {vdd/2+0.17250} 9562.86n {vdd/2+0.17250} 9728.53n {vdd/2+0.17250} 9729.53n {vdd/2+0.17250} 9895.20n {vdd/2+0.17250} 9896.20n {vdd/2+0.17250} 10061.87n {vdd/2+0.17250}
+ 10062.87n {vdd/2+0.17250} 10228.54n {vdd/2+0.17250} 10229.54n {vdd/2+0.17250} 10395.21n {vdd/2+0.17250} 10396.21n {vdd/2+0.17250} 10561.88n {vdd/2+0.17250} 10562.88n {vdd/2+0.17250} 10728.55n {vdd/2+0.17250}
+ 10729.55n {vdd/2+0.17250} 10895.22n {vdd/2+0.17250} 10896.22n {vdd/2+0.17250} 11061.89n {vdd/2+0.17250} 11062.89n {vdd/2+0.17250} 11228.56n {vdd/2+0.17250} 11229.56n {vdd/2+0.17250} 11395.23n {vdd/2+0.17250}
+ 11396.23n {vdd/2+0.17250} 11561.90n {vdd/2+0.17250} 11562.90n {vdd/2+0.17250} 11728.57n {vdd/2+0.17250} 11729.57n {vdd/2+0.17250} 11895.24n {vdd/2+0.17250} 11896.24n {vdd/2+0.17250} 12061.91n {vdd/2+0.17250}
+ 12062.91n {vdd/2+0.17250} 12228.58n {vdd/2+0.17250} 12229.58n {vdd/2+0.17250} 12395.25n {vdd/2+0.17250} 12396.25n {vdd/2+0.17250} 12561.92n {vdd/2+0.17250} 12562.92n {vdd/2+0.17250} 12728.59n {vdd/2+0.17250}
+ 12729.59n {vdd/2+0.17250} 12895.26n {vdd/2+0.17250} 12896.26n {vdd/2+0.17250} 13061.93n {vdd/2+0.17250} 13062.93n {vdd/2+0.17250} 13228.60n {vdd/2+0.17250} 13229.60n {vdd/2+0.17250} 13395.27n {vdd/2+0.17250}
+ 13396.27n {vdd/2+0.17250})
vres_n res_n_pin 0 pwl(0.00n {vdd/2-0.07500} 228.34n {vdd/2-0.07500} 229.34n {vdd/2-0.07750} 395.01n {vdd/2-0.07750} 396.01n {vdd/2-0.08000} 561.68n {vdd/2-0.08000} 562.68n {vdd/2-0.08250} 728.35n {vdd/2-0.08250}
+ 729.35n {vdd/2-0.08500} 895.02n {vdd/2-0.08500} 896.02n {vdd/2-0.08750} 1061.69n {vdd/2-0.08750} 1062.69n {vdd/2-0.09000} 1228.36n {vdd/2-0.09000} 1229.36n {vdd/2-0.09250} 1395.03n {vdd/2-0.09250}
+ 1396.03n {vdd/2-0.09500} 1561.70n {vdd/2-0.09500} 1562.70n {vdd/2-0.09750} 1728.37n {vdd/2-0.09750} 1729.37n {vdd/2-0.10000} 1895.04n {vdd/2-0.10000} 1896.04n {vdd/2-0.10250} 2061.71n {vdd/2-0.10250}
+ 2062.71n {vdd/2-0.10500} 2228.38n {vdd/2-0.10500} 2229.38n {vdd/2-0.10750} 2395.05n {vdd/2-0.10750} 2396.05n {vdd/2-0.11000} 2561.72n {vdd/2-0.11000} 2562.72n {vdd/2-0.11250} 2728.39n {vdd/2-0.11250}
+ 2729.39n {vdd/2-0.11500} 2895.06n {vdd/2-0.11500} 2896.06n {vdd/2-0.11750} 3061.73n {vdd/2-0.11750} 3062.73n {vdd/2-0.12000} 3228.40n {vdd/2-0.12000} 3229.40n {vdd/2-0.12250} 3395.07n {vdd/2-0.12250}
+ 3396.07n {vdd/2-0.12500} 3561.74n {vdd/2-0.12500} 3562.74n {vdd/2-0.12750} 3728.41n {vdd/2-0.12750} 3729.41n {vdd/2-0.13000} 3895.08n {vdd/2-0.13000} 3896.08n {vdd/2-0.13250} 4061.75n {vdd/2-0.13250}
+ 4062.75n {vdd/2-0.13500} 4228.42n {vdd/2-0.13500} 4229.42n {vdd/2-0.13750} 4395.09n {vdd/2-0.13750} 4396.09n {vdd/2-0.14000} 4561.76n {vdd/2-0.14000} 4562.76n {vdd/2-0.14250} 4728.43n {vdd/2-0.14250}
+ 4729.43n {vdd/2-0.14500} 4895.10n {vdd/2-0.14500} 4896.10n {vdd/2-0.14750} 5061.77n {vdd/2-0.14750} 5062.77n {vdd/2-0.15000} 5228.44n {vdd/2-0.15000} 5229.44n {vdd/2-0.15250} 5395.11n {vdd/2-0.15250}
+ 5396.11n {vdd/2-0.15500} 5561.78n {vdd/2-0.15500} 5562.78n {vdd/2-0.15750} 5728.45n {vdd/2-0.15750} 5729.45n {vdd/2-0.16000} 5895.12n {vdd/2-0.16000} 5896.12n {vdd/2-0.16250} 6061.79n {vdd/2-0.16250}
+ 6062.79n {vdd/2-0.16500} 6228.46n {vdd/2-0.16500} 6229.46n {vdd/2-0.16750} 6395.13n {vdd/2-0.16750} 6396.13n {vdd/2-0.17000} 6561.80n {vdd/2-0.17000} 6562.80n {vdd/2-0.17250} 6728.47n {vdd/2-0.17250}
+ 6729.47n {vdd/2-0.17250} 6895.14n {vdd/2-0.17250} 6896.14n {vdd/2-0.17250} 7061.81n {vdd/2-0.17250} 7062.81n {vdd/2-0.17250} 7228.48n {vdd/2-0.17250} 7229.48n {vdd/2-0.17250} 7395.15n {vdd/2-0.17250}
+ 7396.15n {vdd/2-0.17250} 7561.82n {vdd/2-0.17250} 7562.82n {vdd/2-0.17250} 7728.49n {vdd/2-0.17250} 7729.49n {vdd/2-0.17250} 7895.16n {vdd/2-0.17250} 7896.16n {vdd/2-0.17250} 8061.83n {vdd/2-0.17250}
+ 8062.83n {vdd/2-0.17250} 8228.50n {vdd/2-0.17250} 8229.50n {vdd/2-0.17250} 8395.17n {vdd/2-0.17250} 8396.17n {vdd/2-0.17250} 8561.84n {vdd/2-0.17250} 8562.84n {vdd/2-0.17250} 8728.51n {vdd/2-0.17250}
+ 8729.51n {vdd/2-0.17250} 8895.18n {vdd/2-0.17250} 8896.18n {vdd/2-0.17250} 9061.85n {vdd/2-0.17250} 9062.85n {vdd/2-0.17250} 9228.52n {vdd/2-0.17250} 9229.52n {vdd/2-0.17250} 9395.19n {vdd/2-0.17250}
+ 9396.19n {vdd/2-0.17250} 9561.86n {vdd/2-0.17250} 9562.86n {vdd/2-0.17250} 9728.53n {vdd/2-0.17250} 9729.53n {vdd/2-0.17250} 9895.20n {vdd/2-0.17250} 9896.20n {vdd/2-0.17250} 10061.87n {vdd/2-0.17250}
+ 10062.87n {vdd/2-0.17250} 10228.54n {vdd/2-0.17250} 10229.54n {vdd/2-0.17250} 10395.21n {vdd/2-0.17250} 10396.21n {vdd/2-0.17250} 10561.88n {vdd/2-0.17250} 10562.88n {vdd/2-0.17250} 10728.55n {vdd/2-0.17250}
+ 10729.55n {vdd/2-0.17250} 10895.22n {vdd/2-0.17250} 10896.22n {vdd/2-0.17250} 11061.89n {vdd/2-0.17250} 11062.89n {vdd/2-0.17250} 11228.56n {vdd/2-0.17250} 11229.56n {vdd/2-0.17250} 11395.23n {vdd/2-0.17250}
+ 11396.23n {vdd/2-0.17250} 11561.90n {vdd/2-0.17250} 11562.90n {vdd/2-0.17250} 11728.57n {vdd/2-0.17250} 11729.57n {vdd/2-0.17250} 11895.24n {vdd/2-0.17250} 11896.24n {vdd/2-0.17250} 12061.91n {vdd/2-0.17250}
+ 12062.91n {vdd/2-0.17250} 12228.58n {vdd/2-0.17250} 12229.58n {vdd/2-0.17250} 12395.25n {vdd/2-0.17250} 12396.25n {vdd/2-0.17250} 12561.92n {vdd/2-0.17250} 12562.92n {vdd/2-0.17250} 12728.59n {vdd/2-0.17250}
+ 12729.59n {vdd/2-0.17250} 12895.26n {vdd/2-0.17250} 12896.26n {vdd/2-0.17250} 13061.93n {vdd/2-0.17250} 13062.93n {vdd/2-0.17250} 13228.60n {vdd/2-0.17250} 13229.60n {vdd/2-0.17250} 13395.27n {vdd/2-0.17250}
+ 13396.27n {vdd/2-0.17250})
rres_p res_p_pin vres_p 500
rres_n res_n_pin vres_n 500

* input staircase at a common mode 0.2 V high, -350 to -150 mV, 100 ohm a side
vin_p in_p_pin 0 pwl(0.00n {vdd/2+0.2-0.17500} 228.34n {vdd/2+0.2-0.17500} 229.34n {vdd/2+0.2-0.17500} 395.01n {vdd/2+0.2-0.17500} 396.01n {vdd/2+0.2-0.17500} 561.68n {vdd/2+0.2-0.17500} 562.68n {vdd/2+0.2-0.17500} 728.35n {vdd/2+0.2-0.17500}
+ 729.35n {vdd/2+0.2-0.17500} 895.02n {vdd/2+0.2-0.17500} 896.02n {vdd/2+0.2-0.17500} 1061.69n {vdd/2+0.2-0.17500} 1062.69n {vdd/2+0.2-0.17500} 1228.36n {vdd/2+0.2-0.17500} 1229.36n {vdd/2+0.2-0.17500} 1395.03n {vdd/2+0.2-0.17500}
+ 1396.03n {vdd/2+0.2-0.17500} 1561.70n {vdd/2+0.2-0.17500} 1562.70n {vdd/2+0.2-0.17500} 1728.37n {vdd/2+0.2-0.17500} 1729.37n {vdd/2+0.2-0.17500} 1895.04n {vdd/2+0.2-0.17500} 1896.04n {vdd/2+0.2-0.17500} 2061.71n {vdd/2+0.2-0.17500}
+ 2062.71n {vdd/2+0.2-0.17500} 2228.38n {vdd/2+0.2-0.17500} 2229.38n {vdd/2+0.2-0.17500} 2395.05n {vdd/2+0.2-0.17500} 2396.05n {vdd/2+0.2-0.17500} 2561.72n {vdd/2+0.2-0.17500} 2562.72n {vdd/2+0.2-0.17500} 2728.39n {vdd/2+0.2-0.17500}
+ 2729.39n {vdd/2+0.2-0.17500} 2895.06n {vdd/2+0.2-0.17500} 2896.06n {vdd/2+0.2-0.17500} 3061.73n {vdd/2+0.2-0.17500} 3062.73n {vdd/2+0.2-0.17500} 3228.40n {vdd/2+0.2-0.17500} 3229.40n {vdd/2+0.2-0.17500} 3395.07n {vdd/2+0.2-0.17500}
+ 3396.07n {vdd/2+0.2-0.17500} 3561.74n {vdd/2+0.2-0.17500} 3562.74n {vdd/2+0.2-0.17500} 3728.41n {vdd/2+0.2-0.17500} 3729.41n {vdd/2+0.2-0.17500} 3895.08n {vdd/2+0.2-0.17500} 3896.08n {vdd/2+0.2-0.17500} 4061.75n {vdd/2+0.2-0.17500}
+ 4062.75n {vdd/2+0.2-0.17500} 4228.42n {vdd/2+0.2-0.17500} 4229.42n {vdd/2+0.2-0.17500} 4395.09n {vdd/2+0.2-0.17500} 4396.09n {vdd/2+0.2-0.17500} 4561.76n {vdd/2+0.2-0.17500} 4562.76n {vdd/2+0.2-0.17500} 4728.43n {vdd/2+0.2-0.17500}
+ 4729.43n {vdd/2+0.2-0.17500} 4895.10n {vdd/2+0.2-0.17500} 4896.10n {vdd/2+0.2-0.17500} 5061.77n {vdd/2+0.2-0.17500} 5062.77n {vdd/2+0.2-0.17500} 5228.44n {vdd/2+0.2-0.17500} 5229.44n {vdd/2+0.2-0.17500} 5395.11n {vdd/2+0.2-0.17500}
+ 5396.11n {vdd/2+0.2-0.17500} 5561.78n {vdd/2+0.2-0.17500} 5562.78n {vdd/2+0.2-0.17500} 5728.45n {vdd/2+0.2-0.17500} 5729.45n {vdd/2+0.2-0.17500} 5895.12n {vdd/2+0.2-0.17500} 5896.12n {vdd/2+0.2-0.17500} 6061.79n {vdd/2+0.2-0.17500}
+ 6062.79n {vdd/2+0.2-0.17500} 6228.46n {vdd/2+0.2-0.17500} 6229.46n {vdd/2+0.2-0.17500} 6395.13n {vdd/2+0.2-0.17500} 6396.13n {vdd/2+0.2-0.17500} 6561.80n {vdd/2+0.2-0.17500} 6562.80n {vdd/2+0.2-0.17500} 6728.47n {vdd/2+0.2-0.17500}
+ 6729.47n {vdd/2+0.2-0.17500} 6895.14n {vdd/2+0.2-0.17500} 6896.14n {vdd/2+0.2-0.17250} 7061.81n {vdd/2+0.2-0.17250} 7062.81n {vdd/2+0.2-0.17000} 7228.48n {vdd/2+0.2-0.17000} 7229.48n {vdd/2+0.2-0.16750} 7395.15n {vdd/2+0.2-0.16750}
+ 7396.15n {vdd/2+0.2-0.16500} 7561.82n {vdd/2+0.2-0.16500} 7562.82n {vdd/2+0.2-0.16250} 7728.49n {vdd/2+0.2-0.16250} 7729.49n {vdd/2+0.2-0.16000} 7895.16n {vdd/2+0.2-0.16000} 7896.16n {vdd/2+0.2-0.15750} 8061.83n {vdd/2+0.2-0.15750}
+ 8062.83n {vdd/2+0.2-0.15500} 8228.50n {vdd/2+0.2-0.15500} 8229.50n {vdd/2+0.2-0.15250} 8395.17n {vdd/2+0.2-0.15250} 8396.17n {vdd/2+0.2-0.15000} 8561.84n {vdd/2+0.2-0.15000} 8562.84n {vdd/2+0.2-0.14750} 8728.51n {vdd/2+0.2-0.14750}
+ 8729.51n {vdd/2+0.2-0.14500} 8895.18n {vdd/2+0.2-0.14500} 8896.18n {vdd/2+0.2-0.14250} 9061.85n {vdd/2+0.2-0.14250} 9062.85n {vdd/2+0.2-0.14000} 9228.52n {vdd/2+0.2-0.14000} 9229.52n {vdd/2+0.2-0.13750} 9395.19n {vdd/2+0.2-0.13750}
+ 9396.19n {vdd/2+0.2-0.13500} 9561.86n {vdd/2+0.2-0.13500} 9562.86n {vdd/2+0.2-0.13250} 9728.53n {vdd/2+0.2-0.13250} 9729.53n {vdd/2+0.2-0.13000} 9895.20n {vdd/2+0.2-0.13000} 9896.20n {vdd/2+0.2-0.12750} 10061.87n {vdd/2+0.2-0.12750}
+ 10062.87n {vdd/2+0.2-0.12500} 10228.54n {vdd/2+0.2-0.12500} 10229.54n {vdd/2+0.2-0.12250} 10395.21n {vdd/2+0.2-0.12250} 10396.21n {vdd/2+0.2-0.12000} 10561.88n {vdd/2+0.2-0.12000} 10562.88n {vdd/2+0.2-0.11750} 10728.55n {vdd/2+0.2-0.11750}
+ 10729.55n {vdd/2+0.2-0.11500} 10895.22n {vdd/2+0.2-0.11500} 10896.22n {vdd/2+0.2-0.11250} 11061.89n {vdd/2+0.2-0.11250} 11062.89n {vdd/2+0.2-0.11000} 11228.56n {vdd/2+0.2-0.11000} 11229.56n {vdd/2+0.2-0.10750} 11395.23n {vdd/2+0.2-0.10750}
+ 11396.23n {vdd/2+0.2-0.10500} 11561.90n {vdd/2+0.2-0.10500} 11562.90n {vdd/2+0.2-0.10250} 11728.57n {vdd/2+0.2-0.10250} 11729.57n {vdd/2+0.2-0.10000} 11895.24n {vdd/2+0.2-0.10000} 11896.24n {vdd/2+0.2-0.09750} 12061.91n {vdd/2+0.2-0.09750}
+ 12062.91n {vdd/2+0.2-0.09500} 12228.58n {vdd/2+0.2-0.09500} 12229.58n {vdd/2+0.2-0.09250} 12395.25n {vdd/2+0.2-0.09250} 12396.25n {vdd/2+0.2-0.09000} 12561.92n {vdd/2+0.2-0.09000} 12562.92n {vdd/2+0.2-0.08750} 12728.59n {vdd/2+0.2-0.08750}
+ 12729.59n {vdd/2+0.2-0.08500} 12895.26n {vdd/2+0.2-0.08500} 12896.26n {vdd/2+0.2-0.08250} 13061.93n {vdd/2+0.2-0.08250} 13062.93n {vdd/2+0.2-0.08000} 13228.60n {vdd/2+0.2-0.08000} 13229.60n {vdd/2+0.2-0.07750} 13395.27n {vdd/2+0.2-0.07750}
+ 13396.27n {vdd/2+0.2-0.07500})
vin_n in_n_pin 0 pwl(0.00n {vdd/2+0.2+0.17500} 228.34n {vdd/2+0.2+0.17500} 229.34n {vdd/2+0.2+0.17500} 395.01n {vdd/2+0.2+0.17500} 396.01n {vdd/2+0.2+0.17500} 561.68n {vdd/2+0.2+0.17500} 562.68n {vdd/2+0.2+0.17500} 728.35n {vdd/2+0.2+0.17500}
+ 729.35n {vdd/2+0.2+0.17500} 895.02n {vdd/2+0.2+0.17500} 896.02n {vdd/2+0.2+0.17500} 1061.69n {vdd/2+0.2+0.17500} 1062.69n {vdd/2+0.2+0.17500} 1228.36n {vdd/2+0.2+0.17500} 1229.36n {vdd/2+0.2+0.17500} 1395.03n {vdd/2+0.2+0.17500}
+ 1396.03n {vdd/2+0.2+0.17500} 1561.70n {vdd/2+0.2+0.17500} 1562.70n {vdd/2+0.2+0.17500} 1728.37n {vdd/2+0.2+0.17500} 1729.37n {vdd/2+0.2+0.17500} 1895.04n {vdd/2+0.2+0.17500} 1896.04n {vdd/2+0.2+0.17500} 2061.71n {vdd/2+0.2+0.17500}
+ 2062.71n {vdd/2+0.2+0.17500} 2228.38n {vdd/2+0.2+0.17500} 2229.38n {vdd/2+0.2+0.17500} 2395.05n {vdd/2+0.2+0.17500} 2396.05n {vdd/2+0.2+0.17500} 2561.72n {vdd/2+0.2+0.17500} 2562.72n {vdd/2+0.2+0.17500} 2728.39n {vdd/2+0.2+0.17500}
+ 2729.39n {vdd/2+0.2+0.17500} 2895.06n {vdd/2+0.2+0.17500} 2896.06n {vdd/2+0.2+0.17500} 3061.73n {vdd/2+0.2+0.17500} 3062.73n {vdd/2+0.2+0.17500} 3228.40n {vdd/2+0.2+0.17500} 3229.40n {vdd/2+0.2+0.17500} 3395.07n {vdd/2+0.2+0.17500}
+ 3396.07n {vdd/2+0.2+0.17500} 3561.74n {vdd/2+0.2+0.17500} 3562.74n {vdd/2+0.2+0.17500} 3728.41n {vdd/2+0.2+0.17500} 3729.41n {vdd/2+0.2+0.17500} 3895.08n {vdd/2+0.2+0.17500} 3896.08n {vdd/2+0.2+0.17500} 4061.75n {vdd/2+0.2+0.17500}
+ 4062.75n {vdd/2+0.2+0.17500} 4228.42n {vdd/2+0.2+0.17500} 4229.42n {vdd/2+0.2+0.17500} 4395.09n {vdd/2+0.2+0.17500} 4396.09n {vdd/2+0.2+0.17500} 4561.76n {vdd/2+0.2+0.17500} 4562.76n {vdd/2+0.2+0.17500} 4728.43n {vdd/2+0.2+0.17500}
+ 4729.43n {vdd/2+0.2+0.17500} 4895.10n {vdd/2+0.2+0.17500} 4896.10n {vdd/2+0.2+0.17500} 5061.77n {vdd/2+0.2+0.17500} 5062.77n {vdd/2+0.2+0.17500} 5228.44n {vdd/2+0.2+0.17500} 5229.44n {vdd/2+0.2+0.17500} 5395.11n {vdd/2+0.2+0.17500}
+ 5396.11n {vdd/2+0.2+0.17500} 5561.78n {vdd/2+0.2+0.17500} 5562.78n {vdd/2+0.2+0.17500} 5728.45n {vdd/2+0.2+0.17500} 5729.45n {vdd/2+0.2+0.17500} 5895.12n {vdd/2+0.2+0.17500} 5896.12n {vdd/2+0.2+0.17500} 6061.79n {vdd/2+0.2+0.17500}
+ 6062.79n {vdd/2+0.2+0.17500} 6228.46n {vdd/2+0.2+0.17500} 6229.46n {vdd/2+0.2+0.17500} 6395.13n {vdd/2+0.2+0.17500} 6396.13n {vdd/2+0.2+0.17500} 6561.80n {vdd/2+0.2+0.17500} 6562.80n {vdd/2+0.2+0.17500} 6728.47n {vdd/2+0.2+0.17500}
+ 6729.47n {vdd/2+0.2+0.17500} 6895.14n {vdd/2+0.2+0.17500} 6896.14n {vdd/2+0.2+0.17250} 7061.81n {vdd/2+0.2+0.17250} 7062.81n {vdd/2+0.2+0.17000} 7228.48n {vdd/2+0.2+0.17000} 7229.48n {vdd/2+0.2+0.16750} 7395.15n {vdd/2+0.2+0.16750}
+ 7396.15n {vdd/2+0.2+0.16500} 7561.82n {vdd/2+0.2+0.16500} 7562.82n {vdd/2+0.2+0.16250} 7728.49n {vdd/2+0.2+0.16250} 7729.49n {vdd/2+0.2+0.16000} 7895.16n {vdd/2+0.2+0.16000} 7896.16n {vdd/2+0.2+0.15750} 8061.83n {vdd/2+0.2+0.15750}
+ 8062.83n {vdd/2+0.2+0.15500} 8228.50n {vdd/2+0.2+0.15500} 8229.50n {vdd/2+0.2+0.15250} 8395.17n {vdd/2+0.2+0.15250} 8396.17n {vdd/2+0.2+0.15000} 8561.84n {vdd/2+0.2+0.15000} 8562.84n {vdd/2+0.2+0.14750} 8728.51n {vdd/2+0.2+0.14750}
+ 8729.51n {vdd/2+0.2+0.14500} 8895.18n {vdd/2+0.2+0.14500} 8896.18n {vdd/2+0.2+0.14250} 9061.85n {vdd/2+0.2+0.14250} 9062.85n {vdd/2+0.2+0.14000} 9228.52n {vdd/2+0.2+0.14000} 9229.52n {vdd/2+0.2+0.13750} 9395.19n {vdd/2+0.2+0.13750}
+ 9396.19n {vdd/2+0.2+0.13500} 9561.86n {vdd/2+0.2+0.13500} 9562.86n {vdd/2+0.2+0.13250} 9728.53n {vdd/2+0.2+0.13250} 9729.53n {vdd/2+0.2+0.13000} 9895.20n {vdd/2+0.2+0.13000} 9896.20n {vdd/2+0.2+0.12750} 10061.87n {vdd/2+0.2+0.12750}
+ 10062.87n {vdd/2+0.2+0.12500} 10228.54n {vdd/2+0.2+0.12500} 10229.54n {vdd/2+0.2+0.12250} 10395.21n {vdd/2+0.2+0.12250} 10396.21n {vdd/2+0.2+0.12000} 10561.88n {vdd/2+0.2+0.12000} 10562.88n {vdd/2+0.2+0.11750} 10728.55n {vdd/2+0.2+0.11750}
+ 10729.55n {vdd/2+0.2+0.11500} 10895.22n {vdd/2+0.2+0.11500} 10896.22n {vdd/2+0.2+0.11250} 11061.89n {vdd/2+0.2+0.11250} 11062.89n {vdd/2+0.2+0.11000} 11228.56n {vdd/2+0.2+0.11000} 11229.56n {vdd/2+0.2+0.10750} 11395.23n {vdd/2+0.2+0.10750}
+ 11396.23n {vdd/2+0.2+0.10500} 11561.90n {vdd/2+0.2+0.10500} 11562.90n {vdd/2+0.2+0.10250} 11728.57n {vdd/2+0.2+0.10250} 11729.57n {vdd/2+0.2+0.10000} 11895.24n {vdd/2+0.2+0.10000} 11896.24n {vdd/2+0.2+0.09750} 12061.91n {vdd/2+0.2+0.09750}
+ 12062.91n {vdd/2+0.2+0.09500} 12228.58n {vdd/2+0.2+0.09500} 12229.58n {vdd/2+0.2+0.09250} 12395.25n {vdd/2+0.2+0.09250} 12396.25n {vdd/2+0.2+0.09000} 12561.92n {vdd/2+0.2+0.09000} 12562.92n {vdd/2+0.2+0.08750} 12728.59n {vdd/2+0.2+0.08750}
+ 12729.59n {vdd/2+0.2+0.08500} 12895.26n {vdd/2+0.2+0.08500} 12896.26n {vdd/2+0.2+0.08250} 13061.93n {vdd/2+0.2+0.08250} 13062.93n {vdd/2+0.2+0.08000} 13228.60n {vdd/2+0.2+0.08000} 13229.60n {vdd/2+0.2+0.07750} 13395.27n {vdd/2+0.2+0.07750}
+ 13396.27n {vdd/2+0.2+0.07500})
rin_p in_p_pin vin_p 100
rin_n in_n_pin vin_n 100

* high and low comparators, the low one with its inputs swapped
xhi avdd 0 vin_p vin_n vres_p vres_n vrefp vcm out_hi outb_hi ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xlo avdd 0 vin_n vin_p vres_n vres_p vrefp vcm out_lo outb_lo ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
vdvdd dvdd 0 {dvdd}
xdown_hi avdd 0 dvdd 0 out_hi hi level_shifter_down
xdown_lo avdd 0 dvdd 0 out_lo lo level_shifter_down
cbridge_hi hi 0 5f
cbridge_lo lo 0 5f

.option rshunt=1e12
.tran 0.5n 13520n

* the p input when a decision first flips sits half a step above the trip point
.meas tran hi_flip_p find v(res_p_pin) when v(hi)={dvdd/2} rise=1 td=353n
.meas tran lo_flip_p find v(in_p_pin) when v(lo)={dvdd/2} fall=1 td=7020n
.meas tran vref_v avg v(vrefp) from=20n to=13520n
.meas tran threshold_mv param='1000*(2*(hi_flip_p-vdd/2)-0.0025)'
.meas tran threshold_lo_mv param='1000*(2*(lo_flip_p-vdd/2-0.2)-0.0025)'
.meas tran threshold_error_mv param='max(abs(threshold_mv-250*vref_v),abs(threshold_lo_mv+250*vref_v))'
.meas tran avdd_current_a avg i(vavdd) from=20n to=13520n
.meas tran power_uw param='-1e6*vdd*avdd_current_a'

.end
