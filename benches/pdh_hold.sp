pdh hold error and droop at 0.5, 4 and 7.5 fC amplitudes
* ----------------------------------------------------------------------------
* pdh_hold.sp  PDH hold error and 4 us droop
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vr sr 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
xbr rst sr vdd 0 sg13g2_buf_1
vh sh 0 pwl(0 0 2.5u 0 2.51u {vdd})
xbh hold sh vdd 0 sg13g2_buf_1
vthr sthr 0 0.37
rthr sthr thr 1k
vs1 ss1 0 pwl(0 0.35000 1e-06 0.35000 1.01e-06 0.35159 1.02e-06 0.35312 1.03e-06 0.35458 1.04e-06 0.35598 1.05e-06 0.35732 1.06e-06 0.35861 1.07e-06 0.35984 1.08e-06 0.36102 1.09e-06 0.36214 1.1e-06 0.36322 1.11e-06 0.36424 1.12e-06 0.36522 1.13e-06 0.36615 1.14e-06 0.36704 1.15e-06 0.36788 1.16e-06 0.36868 1.17e-06 0.36944 1.18e-06 0.37017 1.19e-06 0.37085 1.2e-06 0.37150 1.21e-06 0.37211 1.22e-06 0.37269 1.23e-06 0.37323 1.24e-06 0.37374 1.25e-06 0.37423 1.26e-06 0.37468 1.27e-06 0.37510 1.28e-06 0.37549 1.29e-06 0.37586 1.3e-06 0.37620 1.31e-06 0.37652 1.32e-06 0.37681 1.33e-06 0.37707 1.34e-06 0.37732 1.35e-06 0.37754 1.36e-06 0.37774 1.37e-06 0.37792 1.38e-06 0.37808 1.39e-06 0.37822 1.4e-06 0.37835 1.41e-06 0.37845 1.42e-06 0.37854 1.43e-06 0.37861 1.44e-06 0.37867 1.45e-06 0.37871 1.46e-06 0.37874 1.47e-06 0.37875 1.48e-06 0.37875 1.49e-06 0.37873 1.5e-06 0.37871 1.51e-06 0.37867 1.52e-06 0.37862 1.53e-06 0.37856 1.54e-06 0.37849 1.55e-06 0.37841 1.56e-06 0.37832 1.57e-06 0.37821 1.58e-06 0.37811 1.59e-06 0.37799 1.6e-06 0.37786 1.61e-06 0.37773 1.62e-06 0.37759 1.63e-06 0.37744 1.64e-06 0.37728 1.65e-06 0.37712 1.66e-06 0.37696 1.67e-06 0.37678 1.68e-06 0.37660 1.69e-06 0.37642 1.7e-06 0.37623 1.71e-06 0.37604 1.72e-06 0.37584 1.73e-06 0.37564 1.74e-06 0.37543 1.75e-06 0.37523 1.76e-06 0.37501 1.77e-06 0.37480 1.78e-06 0.37458 1.79e-06 0.37436 1.8e-06 0.37413 1.81e-06 0.37391 1.82e-06 0.37368 1.83e-06 0.37345 1.84e-06 0.37321 1.85e-06 0.37298 1.86e-06 0.37274 1.87e-06 0.37250 1.88e-06 0.37227 1.89e-06 0.37203 1.9e-06 0.37178 1.91e-06 0.37154 1.92e-06 0.37130 1.93e-06 0.37106 1.94e-06 0.37081 1.95e-06 0.37057 1.96e-06 0.37033 1.97e-06 0.37008 1.98e-06 0.36984 1.99e-06 0.36959 2e-06 0.36935 2.01e-06 0.36911 2.02e-06 0.36886 2.03e-06 0.36862 2.04e-06 0.36838 2.05e-06 0.36814 2.06e-06 0.36789 2.07e-06 0.36765 2.08e-06 0.36741 2.09e-06 0.36717 2.1e-06 0.36694 2.11e-06 0.36670 2.12e-06 0.36646 2.13e-06 0.36623 2.14e-06 0.36599 2.15e-06 0.36576 2.16e-06 0.36553 2.17e-06 0.36530 2.18e-06 0.36507 2.19e-06 0.36484 2.2e-06 0.36462 2.21e-06 0.36439 2.22e-06 0.36417 2.23e-06 0.36395 2.24e-06 0.36373 2.25e-06 0.36351 2.26e-06 0.36329 2.27e-06 0.36308 2.28e-06 0.36286 2.29e-06 0.36265 2.3e-06 0.36244 2.31e-06 0.36223 2.32e-06 0.36202 2.33e-06 0.36182 2.34e-06 0.36161 2.35e-06 0.36141 2.36e-06 0.36121 2.37e-06 0.36101 2.38e-06 0.36082 2.39e-06 0.36062 2.4e-06 0.36043 2.41e-06 0.36024 2.42e-06 0.36005 2.43e-06 0.35986 2.44e-06 0.35967 2.45e-06 0.35949 2.46e-06 0.35930 2.47e-06 0.35912 2.48e-06 0.35895 2.49e-06 0.35877 2.5e-06 0.35859 2.51e-06 0.35842 2.52e-06 0.35825 2.53e-06 0.35808 2.54e-06 0.35791 2.55e-06 0.35774 2.56e-06 0.35758 2.57e-06 0.35742 2.58e-06 0.35726 2.59e-06 0.35710 2.6e-06 0.35694 2.61e-06 0.35678 2.62e-06 0.35663 2.63e-06 0.35648 2.64e-06 0.35633 2.65e-06 0.35618 2.66e-06 0.35603 2.67e-06 0.35589 2.68e-06 0.35575 2.69e-06 0.35560 2.7e-06 0.35546 2.71e-06 0.35533 2.72e-06 0.35519 2.73e-06 0.35505 2.74e-06 0.35492 2.75e-06 0.35479 2.76e-06 0.35466 2.77e-06 0.35453 2.78e-06 0.35441 2.79e-06 0.35428 2.8e-06 0.35416 2.81e-06 0.35403 2.82e-06 0.35391 2.83e-06 0.35380 2.84e-06 0.35368 2.85e-06 0.35356 2.86e-06 0.35345 2.87e-06 0.35334 2.88e-06 0.35322 2.89e-06 0.35311 2.9e-06 0.35301 2.91e-06 0.35290 2.92e-06 0.35279 2.93e-06 0.35269 2.94e-06 0.35259 2.95e-06 0.35248 2.96e-06 0.35238 2.97e-06 0.35229 2.98e-06 0.35219 2.99e-06 0.35209 3e-06 0.35200 3.01e-06 0.35191 3.02e-06 0.35181 3.03e-06 0.35172 3.04e-06 0.35163 3.05e-06 0.35155 3.06e-06 0.35146 3.07e-06 0.35137 3.08e-06 0.35129 3.09e-06 0.35120 3.1e-06 0.35112 3.11e-06 0.35104 3.12e-06 0.35096 3.13e-06 0.35088 3.14e-06 0.35081 3.15e-06 0.35073 3.16e-06 0.35065 3.17e-06 0.35058 3.18e-06 0.35051 3.19e-06 0.35044 3.2e-06 0.35036 3.21e-06 0.35029 3.22e-06 0.35023 3.23e-06 0.35016 3.24e-06 0.35009 3.25e-06 0.35003 3.26e-06 0.34996 3.27e-06 0.34990 3.28e-06 0.34983 3.29e-06 0.34977 3.3e-06 0.34971 3.31e-06 0.34965 3.32e-06 0.34959 3.33e-06 0.34953 3.34e-06 0.34948 3.35e-06 0.34942 3.36e-06 0.34937 3.37e-06 0.34931 3.38e-06 0.34926 3.39e-06 0.34920 3.4e-06 0.34915 3.41e-06 0.34910 3.42e-06 0.34905 3.43e-06 0.34900 3.44e-06 0.34895 3.45e-06 0.34890 3.46e-06 0.34886 3.47e-06 0.34881 3.48e-06 0.34876 3.49e-06 0.34872 3.5e-06 0.34868 3.51e-06 0.34863 3.52e-06 0.34859 3.53e-06 0.34855 3.54e-06 0.34851 3.55e-06 0.34846 3.56e-06 0.34842 3.57e-06 0.34838 3.58e-06 0.34835 3.59e-06 0.34831 3.6e-06 0.34827 3.61e-06 0.34823 3.62e-06 0.34820 3.63e-06 0.34816 3.64e-06 0.34813 3.65e-06 0.34809 3.66e-06 0.34806 3.67e-06 0.34802 3.68e-06 0.34799 3.69e-06 0.34796 3.7e-06 0.34793 3.71e-06 0.34790 3.72e-06 0.34787 3.73e-06 0.34784 3.74e-06 0.34781 3.75e-06 0.34778 3.76e-06 0.34775 3.77e-06 0.34772 3.78e-06 0.34769 3.79e-06 0.34767 3.8e-06 0.34764 3.81e-06 0.34762 3.82e-06 0.34759 3.83e-06 0.34757 3.84e-06 0.34754 3.85e-06 0.34752 3.86e-06 0.34749 3.87e-06 0.34747 3.88e-06 0.34745 3.89e-06 0.34742 3.9e-06 0.34740 3.91e-06 0.34738 3.92e-06 0.34736 3.93e-06 0.34734 3.94e-06 0.34732 3.95e-06 0.34730 3.96e-06 0.34728 3.97e-06 0.34726 3.98e-06 0.34724 3.99e-06 0.34722 4e-06 0.34720 4.01e-06 0.34719 4.11e-06 0.34703 4.21e-06 0.34690 4.31e-06 0.34679 4.41e-06 0.34671 4.51e-06 0.34665 4.61e-06 0.34660 4.71e-06 0.34657 4.81e-06 0.34655 4.91e-06 0.34654 5.01e-06 0.34653 5.11e-06 0.34654 5.21e-06 0.34655 5.31e-06 0.34656 5.41e-06 0.34658 5.51e-06 0.34660 5.61e-06 0.34663 5.71e-06 0.34665 5.81e-06 0.34668 5.91e-06 0.34671 6.01e-06 0.34675 6.11e-06 0.34678 6.21e-06 0.34681 6.31e-06 0.34685 6.41e-06 0.34688 6.51e-06 0.34691 6.61e-06 0.34695 6.71e-06 0.34698 6.81e-06 0.34702 6.91e-06 0.34705 7.01e-06 0.34709 7.11e-06 0.34712 7.21e-06 0.34716 7.31e-06 0.34719 7.41e-06 0.34723 7.51e-06 0.34726 7.61e-06 0.34729 7.71e-06 0.34732 7.81e-06 0.34736 7.91e-06 0.34739 8.01e-06 0.34742)
rs1 ss1 sho1 1k
ib1 vdd ib1 5u
ic1 vdd ic1 5u
xd1 vdd 0 sho1 pdo1 pdo1 rst hold ib1 pdh
xc1 vdd 0 pdo1 thr comp1 ic1 comparator
xq1 q1 comp1 vdd 0 sg13g2_buf_1
vs2 ss2 0 pwl(0 0.35000 1e-06 0.35000 1.01e-06 0.36272 1.02e-06 0.37493 1.03e-06 0.38663 1.04e-06 0.39785 1.05e-06 0.40859 1.06e-06 0.41888 1.07e-06 0.42872 1.08e-06 0.43814 1.09e-06 0.44713 1.1e-06 0.45573 1.11e-06 0.46393 1.12e-06 0.47174 1.13e-06 0.47920 1.14e-06 0.48629 1.15e-06 0.49304 1.16e-06 0.49946 1.17e-06 0.50555 1.18e-06 0.51133 1.19e-06 0.51680 1.2e-06 0.52199 1.21e-06 0.52688 1.22e-06 0.53150 1.23e-06 0.53586 1.24e-06 0.53996 1.25e-06 0.54381 1.26e-06 0.54742 1.27e-06 0.55079 1.28e-06 0.55394 1.29e-06 0.55688 1.3e-06 0.55960 1.31e-06 0.56212 1.32e-06 0.56445 1.33e-06 0.56658 1.34e-06 0.56854 1.35e-06 0.57032 1.36e-06 0.57192 1.37e-06 0.57337 1.38e-06 0.57465 1.39e-06 0.57579 1.4e-06 0.57677 1.41e-06 0.57762 1.42e-06 0.57833 1.43e-06 0.57890 1.44e-06 0.57935 1.45e-06 0.57968 1.46e-06 0.57990 1.47e-06 0.58000 1.48e-06 0.57999 1.49e-06 0.57988 1.5e-06 0.57967 1.51e-06 0.57936 1.52e-06 0.57896 1.53e-06 0.57847 1.54e-06 0.57790 1.55e-06 0.57725 1.56e-06 0.57652 1.57e-06 0.57572 1.58e-06 0.57484 1.59e-06 0.57390 1.6e-06 0.57289 1.61e-06 0.57182 1.62e-06 0.57069 1.63e-06 0.56951 1.64e-06 0.56827 1.65e-06 0.56698 1.66e-06 0.56565 1.67e-06 0.56426 1.68e-06 0.56283 1.69e-06 0.56137 1.7e-06 0.55986 1.71e-06 0.55831 1.72e-06 0.55673 1.73e-06 0.55512 1.74e-06 0.55347 1.75e-06 0.55180 1.76e-06 0.55010 1.77e-06 0.54837 1.78e-06 0.54662 1.79e-06 0.54485 1.8e-06 0.54305 1.81e-06 0.54124 1.82e-06 0.53941 1.83e-06 0.53756 1.84e-06 0.53570 1.85e-06 0.53382 1.86e-06 0.53193 1.87e-06 0.53003 1.88e-06 0.52812 1.89e-06 0.52620 1.9e-06 0.52428 1.91e-06 0.52234 1.92e-06 0.52041 1.93e-06 0.51846 1.94e-06 0.51651 1.95e-06 0.51456 1.96e-06 0.51261 1.97e-06 0.51066 1.98e-06 0.50870 1.99e-06 0.50675 2e-06 0.50480 2.01e-06 0.50285 2.02e-06 0.50090 2.03e-06 0.49896 2.04e-06 0.49702 2.05e-06 0.49508 2.06e-06 0.49315 2.07e-06 0.49123 2.08e-06 0.48931 2.09e-06 0.48740 2.1e-06 0.48549 2.11e-06 0.48360 2.12e-06 0.48171 2.13e-06 0.47983 2.14e-06 0.47796 2.15e-06 0.47610 2.16e-06 0.47424 2.17e-06 0.47240 2.18e-06 0.47057 2.19e-06 0.46875 2.2e-06 0.46694 2.21e-06 0.46514 2.22e-06 0.46336 2.23e-06 0.46158 2.24e-06 0.45982 2.25e-06 0.45807 2.26e-06 0.45633 2.27e-06 0.45461 2.28e-06 0.45290 2.29e-06 0.45120 2.3e-06 0.44951 2.31e-06 0.44784 2.32e-06 0.44618 2.33e-06 0.44454 2.34e-06 0.44291 2.35e-06 0.44129 2.36e-06 0.43969 2.37e-06 0.43810 2.38e-06 0.43652 2.39e-06 0.43496 2.4e-06 0.43341 2.41e-06 0.43188 2.42e-06 0.43036 2.43e-06 0.42886 2.44e-06 0.42737 2.45e-06 0.42590 2.46e-06 0.42444 2.47e-06 0.42299 2.48e-06 0.42156 2.49e-06 0.42015 2.5e-06 0.41874 2.51e-06 0.41736 2.52e-06 0.41599 2.53e-06 0.41463 2.54e-06 0.41328 2.55e-06 0.41195 2.56e-06 0.41064 2.57e-06 0.40934 2.58e-06 0.40805 2.59e-06 0.40678 2.6e-06 0.40552 2.61e-06 0.40428 2.62e-06 0.40305 2.63e-06 0.40183 2.64e-06 0.40063 2.65e-06 0.39945 2.66e-06 0.39827 2.67e-06 0.39711 2.68e-06 0.39597 2.69e-06 0.39483 2.7e-06 0.39372 2.71e-06 0.39261 2.72e-06 0.39152 2.73e-06 0.39044 2.74e-06 0.38937 2.75e-06 0.38832 2.76e-06 0.38728 2.77e-06 0.38625 2.78e-06 0.38524 2.79e-06 0.38424 2.8e-06 0.38325 2.81e-06 0.38228 2.82e-06 0.38131 2.83e-06 0.38036 2.84e-06 0.37942 2.85e-06 0.37850 2.86e-06 0.37758 2.87e-06 0.37668 2.88e-06 0.37579 2.89e-06 0.37491 2.9e-06 0.37404 2.91e-06 0.37319 2.92e-06 0.37234 2.93e-06 0.37151 2.94e-06 0.37069 2.95e-06 0.36988 2.96e-06 0.36908 2.97e-06 0.36829 2.98e-06 0.36751 2.99e-06 0.36674 3e-06 0.36599 3.01e-06 0.36524 3.02e-06 0.36451 3.03e-06 0.36378 3.04e-06 0.36307 3.05e-06 0.36236 3.06e-06 0.36166 3.07e-06 0.36098 3.08e-06 0.36030 3.09e-06 0.35964 3.1e-06 0.35898 3.11e-06 0.35833 3.12e-06 0.35770 3.13e-06 0.35707 3.14e-06 0.35645 3.15e-06 0.35584 3.16e-06 0.35524 3.17e-06 0.35464 3.18e-06 0.35406 3.19e-06 0.35348 3.2e-06 0.35292 3.21e-06 0.35236 3.22e-06 0.35181 3.23e-06 0.35127 3.24e-06 0.35073 3.25e-06 0.35021 3.26e-06 0.34969 3.27e-06 0.34918 3.28e-06 0.34868 3.29e-06 0.34818 3.3e-06 0.34769 3.31e-06 0.34721 3.32e-06 0.34674 3.33e-06 0.34628 3.34e-06 0.34582 3.35e-06 0.34537 3.36e-06 0.34493 3.37e-06 0.34449 3.38e-06 0.34406 3.39e-06 0.34364 3.4e-06 0.34322 3.41e-06 0.34281 3.42e-06 0.34241 3.43e-06 0.34201 3.44e-06 0.34162 3.45e-06 0.34123 3.46e-06 0.34086 3.47e-06 0.34048 3.48e-06 0.34012 3.49e-06 0.33976 3.5e-06 0.33940 3.51e-06 0.33905 3.52e-06 0.33871 3.53e-06 0.33837 3.54e-06 0.33804 3.55e-06 0.33771 3.56e-06 0.33739 3.57e-06 0.33708 3.58e-06 0.33677 3.59e-06 0.33646 3.6e-06 0.33616 3.61e-06 0.33587 3.62e-06 0.33558 3.63e-06 0.33529 3.64e-06 0.33501 3.65e-06 0.33474 3.66e-06 0.33447 3.67e-06 0.33420 3.68e-06 0.33394 3.69e-06 0.33368 3.7e-06 0.33343 3.71e-06 0.33318 3.72e-06 0.33294 3.73e-06 0.33270 3.74e-06 0.33246 3.75e-06 0.33223 3.76e-06 0.33200 3.77e-06 0.33178 3.78e-06 0.33156 3.79e-06 0.33134 3.8e-06 0.33113 3.81e-06 0.33093 3.82e-06 0.33072 3.83e-06 0.33052 3.84e-06 0.33032 3.85e-06 0.33013 3.86e-06 0.32994 3.87e-06 0.32976 3.88e-06 0.32957 3.89e-06 0.32939 3.9e-06 0.32922 3.91e-06 0.32905 3.92e-06 0.32888 3.93e-06 0.32871 3.94e-06 0.32855 3.95e-06 0.32839 3.96e-06 0.32823 3.97e-06 0.32808 3.98e-06 0.32793 3.99e-06 0.32778 4e-06 0.32763 4.01e-06 0.32749 4.11e-06 0.32622 4.21e-06 0.32518 4.31e-06 0.32435 4.41e-06 0.32370 4.51e-06 0.32320 4.61e-06 0.32283 4.71e-06 0.32257 4.81e-06 0.32240 4.91e-06 0.32230 5.01e-06 0.32228 5.11e-06 0.32231 5.21e-06 0.32238 5.31e-06 0.32250 5.41e-06 0.32264 5.51e-06 0.32282 5.61e-06 0.32302 5.71e-06 0.32323 5.81e-06 0.32346 5.91e-06 0.32371 6.01e-06 0.32396 6.11e-06 0.32422 6.21e-06 0.32449 6.31e-06 0.32476 6.41e-06 0.32504 6.51e-06 0.32531 6.61e-06 0.32559 6.71e-06 0.32587 6.81e-06 0.32615 6.91e-06 0.32643 7.01e-06 0.32671 7.11e-06 0.32698 7.21e-06 0.32726 7.31e-06 0.32753 7.41e-06 0.32780 7.51e-06 0.32807 7.61e-06 0.32834 7.71e-06 0.32860 7.81e-06 0.32886 7.91e-06 0.32912 8.01e-06 0.32938)
rs2 ss2 sho2 1k
ib2 vdd ib2 5u
ic2 vdd ic2 5u
xd2 vdd 0 sho2 pdo2 pdo2 rst hold ib2 pdh
xc2 vdd 0 pdo2 thr comp2 ic2 comparator
xq2 q2 comp2 vdd 0 sg13g2_buf_1
vs3 ss3 0 pwl(0 0.35000 1e-06 0.35000 1.01e-06 0.37386 1.02e-06 0.39674 1.03e-06 0.41869 1.04e-06 0.43972 1.05e-06 0.45986 1.06e-06 0.47915 1.07e-06 0.49761 1.08e-06 0.51526 1.09e-06 0.53213 1.1e-06 0.54824 1.11e-06 0.56361 1.12e-06 0.57827 1.13e-06 0.59224 1.14e-06 0.60555 1.15e-06 0.61820 1.16e-06 0.63023 1.17e-06 0.64166 1.18e-06 0.65249 1.19e-06 0.66276 1.2e-06 0.67247 1.21e-06 0.68165 1.22e-06 0.69032 1.23e-06 0.69849 1.24e-06 0.70617 1.25e-06 0.71339 1.26e-06 0.72016 1.27e-06 0.72649 1.28e-06 0.73239 1.29e-06 0.73790 1.3e-06 0.74300 1.31e-06 0.74773 1.32e-06 0.75209 1.33e-06 0.75609 1.34e-06 0.75976 1.35e-06 0.76309 1.36e-06 0.76610 1.37e-06 0.76881 1.38e-06 0.77122 1.39e-06 0.77335 1.4e-06 0.77520 1.41e-06 0.77678 1.42e-06 0.77811 1.43e-06 0.77919 1.44e-06 0.78004 1.45e-06 0.78066 1.46e-06 0.78106 1.47e-06 0.78124 1.48e-06 0.78123 1.49e-06 0.78102 1.5e-06 0.78062 1.51e-06 0.78005 1.52e-06 0.77930 1.53e-06 0.77839 1.54e-06 0.77732 1.55e-06 0.77609 1.56e-06 0.77473 1.57e-06 0.77322 1.58e-06 0.77158 1.59e-06 0.76981 1.6e-06 0.76792 1.61e-06 0.76592 1.62e-06 0.76380 1.63e-06 0.76158 1.64e-06 0.75926 1.65e-06 0.75684 1.66e-06 0.75434 1.67e-06 0.75174 1.68e-06 0.74906 1.69e-06 0.74631 1.7e-06 0.74348 1.71e-06 0.74059 1.72e-06 0.73762 1.73e-06 0.73460 1.74e-06 0.73151 1.75e-06 0.72838 1.76e-06 0.72519 1.77e-06 0.72195 1.78e-06 0.71867 1.79e-06 0.71534 1.8e-06 0.71198 1.81e-06 0.70858 1.82e-06 0.70514 1.83e-06 0.70168 1.84e-06 0.69819 1.85e-06 0.69467 1.86e-06 0.69113 1.87e-06 0.68756 1.88e-06 0.68398 1.89e-06 0.68038 1.9e-06 0.67677 1.91e-06 0.67315 1.92e-06 0.66951 1.93e-06 0.66587 1.94e-06 0.66221 1.95e-06 0.65856 1.96e-06 0.65490 1.97e-06 0.65123 1.98e-06 0.64757 1.99e-06 0.64391 2e-06 0.64025 2.01e-06 0.63659 2.02e-06 0.63294 2.03e-06 0.62930 2.04e-06 0.62566 2.05e-06 0.62203 2.06e-06 0.61841 2.07e-06 0.61480 2.08e-06 0.61120 2.09e-06 0.60762 2.1e-06 0.60405 2.11e-06 0.60049 2.12e-06 0.59695 2.13e-06 0.59343 2.14e-06 0.58992 2.15e-06 0.58643 2.16e-06 0.58296 2.17e-06 0.57950 2.18e-06 0.57607 2.19e-06 0.57266 2.2e-06 0.56927 2.21e-06 0.56589 2.22e-06 0.56255 2.23e-06 0.55922 2.24e-06 0.55591 2.25e-06 0.55263 2.26e-06 0.54937 2.27e-06 0.54614 2.28e-06 0.54293 2.29e-06 0.53975 2.3e-06 0.53659 2.31e-06 0.53345 2.32e-06 0.53034 2.33e-06 0.52726 2.34e-06 0.52420 2.35e-06 0.52117 2.36e-06 0.51816 2.37e-06 0.51518 2.38e-06 0.51223 2.39e-06 0.50930 2.4e-06 0.50640 2.41e-06 0.50353 2.42e-06 0.50068 2.43e-06 0.49786 2.44e-06 0.49507 2.45e-06 0.49231 2.46e-06 0.48957 2.47e-06 0.48686 2.48e-06 0.48418 2.49e-06 0.48152 2.5e-06 0.47890 2.51e-06 0.47630 2.52e-06 0.47372 2.53e-06 0.47118 2.54e-06 0.46866 2.55e-06 0.46616 2.56e-06 0.46370 2.57e-06 0.46126 2.58e-06 0.45885 2.59e-06 0.45646 2.6e-06 0.45411 2.61e-06 0.45177 2.62e-06 0.44947 2.63e-06 0.44719 2.64e-06 0.44494 2.65e-06 0.44271 2.66e-06 0.44051 2.67e-06 0.43834 2.68e-06 0.43619 2.69e-06 0.43406 2.7e-06 0.43197 2.71e-06 0.42989 2.72e-06 0.42785 2.73e-06 0.42582 2.74e-06 0.42382 2.75e-06 0.42185 2.76e-06 0.41990 2.77e-06 0.41798 2.78e-06 0.41608 2.79e-06 0.41420 2.8e-06 0.41235 2.81e-06 0.41052 2.82e-06 0.40871 2.83e-06 0.40693 2.84e-06 0.40517 2.85e-06 0.40343 2.86e-06 0.40172 2.87e-06 0.40003 2.88e-06 0.39836 2.89e-06 0.39671 2.9e-06 0.39508 2.91e-06 0.39348 2.92e-06 0.39189 2.93e-06 0.39033 2.94e-06 0.38879 2.95e-06 0.38727 2.96e-06 0.38577 2.97e-06 0.38429 2.98e-06 0.38283 2.99e-06 0.38140 3e-06 0.37998 3.01e-06 0.37858 3.02e-06 0.37720 3.03e-06 0.37584 3.04e-06 0.37450 3.05e-06 0.37318 3.06e-06 0.37187 3.07e-06 0.37059 3.08e-06 0.36932 3.09e-06 0.36807 3.1e-06 0.36684 3.11e-06 0.36563 3.12e-06 0.36443 3.13e-06 0.36325 3.14e-06 0.36209 3.15e-06 0.36094 3.16e-06 0.35982 3.17e-06 0.35871 3.18e-06 0.35761 3.19e-06 0.35653 3.2e-06 0.35547 3.21e-06 0.35442 3.22e-06 0.35339 3.23e-06 0.35237 3.24e-06 0.35137 3.25e-06 0.35039 3.26e-06 0.34942 3.27e-06 0.34846 3.28e-06 0.34752 3.29e-06 0.34659 3.3e-06 0.34568 3.31e-06 0.34478 3.32e-06 0.34389 3.33e-06 0.34302 3.34e-06 0.34216 3.35e-06 0.34132 3.36e-06 0.34049 3.37e-06 0.33967 3.38e-06 0.33886 3.39e-06 0.33807 3.4e-06 0.33729 3.41e-06 0.33652 3.42e-06 0.33576 3.43e-06 0.33502 3.44e-06 0.33428 3.45e-06 0.33356 3.46e-06 0.33285 3.47e-06 0.33216 3.48e-06 0.33147 3.49e-06 0.33079 3.5e-06 0.33013 3.51e-06 0.32947 3.52e-06 0.32883 3.53e-06 0.32820 3.54e-06 0.32758 3.55e-06 0.32697 3.56e-06 0.32636 3.57e-06 0.32577 3.58e-06 0.32519 3.59e-06 0.32462 3.6e-06 0.32406 3.61e-06 0.32350 3.62e-06 0.32296 3.63e-06 0.32242 3.64e-06 0.32190 3.65e-06 0.32138 3.66e-06 0.32087 3.67e-06 0.32037 3.68e-06 0.31988 3.69e-06 0.31940 3.7e-06 0.31893 3.71e-06 0.31846 3.72e-06 0.31800 3.73e-06 0.31756 3.74e-06 0.31711 3.75e-06 0.31668 3.76e-06 0.31625 3.77e-06 0.31584 3.78e-06 0.31542 3.79e-06 0.31502 3.8e-06 0.31462 3.81e-06 0.31423 3.82e-06 0.31385 3.83e-06 0.31348 3.84e-06 0.31311 3.85e-06 0.31275 3.86e-06 0.31239 3.87e-06 0.31204 3.88e-06 0.31170 3.89e-06 0.31136 3.9e-06 0.31103 3.91e-06 0.31071 3.92e-06 0.31039 3.93e-06 0.31008 3.94e-06 0.30978 3.95e-06 0.30948 3.96e-06 0.30918 3.97e-06 0.30890 3.98e-06 0.30861 3.99e-06 0.30834 4e-06 0.30806 4.01e-06 0.30780 4.11e-06 0.30541 4.21e-06 0.30347 4.31e-06 0.30191 4.41e-06 0.30069 4.51e-06 0.29975 4.61e-06 0.29906 4.71e-06 0.29856 4.81e-06 0.29824 4.91e-06 0.29807 5.01e-06 0.29802 5.11e-06 0.29807 5.21e-06 0.29822 5.31e-06 0.29843 5.41e-06 0.29871 5.51e-06 0.29904 5.61e-06 0.29941 5.71e-06 0.29981 5.81e-06 0.30025 5.91e-06 0.30070 6.01e-06 0.30118 6.11e-06 0.30167 6.21e-06 0.30217 6.31e-06 0.30268 6.41e-06 0.30319 6.51e-06 0.30371 6.61e-06 0.30423 6.71e-06 0.30476 6.81e-06 0.30528 6.91e-06 0.30580 7.01e-06 0.30632 7.11e-06 0.30684 7.21e-06 0.30736 7.31e-06 0.30787 7.41e-06 0.30838 7.51e-06 0.30888 7.61e-06 0.30938 7.71e-06 0.30987 7.81e-06 0.31036 7.91e-06 0.31085 8.01e-06 0.31133)
rs3 ss3 sho3 1k
ib3 vdd ib3 5u
ic3 vdd ic3 5u
xd3 vdd 0 sho3 pdo3 pdo3 rst hold ib3 pdh
xc3 vdd 0 pdo3 thr comp3 ic3 comparator
xq3 q3 comp3 vdd 0 sg13g2_buf_1
.control
save sho1 sho2 sho3 pdo1 pdo2 pdo3 vdd#branch
tran 2n 7u 0 5n
foreach i 1 2 3
  meas tran shopk$i max v(sho$i) from=1u to=2.5u
  meas tran pdoh$i find v(pdo$i) at=2.6u
  meas tran pdoe$i find v(pdo$i) at=6.6u
  let herr = (pdoh$i - shopk$i)*1000
  let droop = (pdoh$i - pdoe$i)*1000
  echo "hold_error_mv_$i = $&herr"
  echo "droop_mv_$i = $&droop"
end
.endc
.end
