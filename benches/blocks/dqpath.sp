dqpath DQ and DQS receive paths alone: PRBS7 pad to samplers, strobe clock to the dividers
.option num_threads=1
.option klu
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/routes.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vcodehi code_hi_src 0 {vdd}
Rcodehi code_hi_src code_hi 100
Vcodelo code_lo_src 0 0
Rcodelo code_lo_src code_lo 100

* STROBE CODES
* Codes at which the first lane's training put the data and edge clocks at each supply. They only
* place the samplers' kickback against the data; the DQ line stays at the lane's fixed code (DQ_FINE) on tap 0.
.param coded={vdd > 1.85 ? 78 : (vdd > 1.75 ? 99 : 113)}
.param codee={vdd > 1.85 ? 169 : (vdd > 1.75 ? 152 : 143)}

* DQ PAD PATTERN
* One slow pulse settles the floating plates, then zeros from 2 ns, PRBS7 bits 0 to 143 from 4 ns
* and zeros. Bench edges 60 ps, bit k centred on k * 500 ps + 250 ps.
Vdq dq_src 0 PWL(0p 0 470p 0 530p {vddq} 1970p {vddq} 2030p 0 6970p 0 7030p {vddq} 7470p {vddq}
+ 7530p 0 9970p 0 10030p {vddq} 10970p {vddq} 11030p 0 12970p 0 13030p {vddq} 13470p {vddq}
+ 13530p 0 13970p 0 14030p {vddq} 14470p {vddq} 14530p 0 15970p 0 16030p {vddq} 17970p {vddq}
+ 18030p 0 18970p 0 19030p {vddq} 19470p {vddq} 19530p 0 20970p 0 21030p {vddq} 21470p {vddq}
+ 21530p 0 21970p 0 22030p {vddq} 22970p {vddq} 23030p 0 23970p 0 24030p {vddq} 25470p {vddq}
+ 25530p 0 25970p 0 26030p {vddq} 26470p {vddq} 26530p 0 26970p 0 27030p {vddq} 27470p {vddq}
+ 27530p 0 28470p 0 28530p {vddq} 30970p {vddq} 31030p 0 31470p 0 31530p {vddq} 31970p {vddq}
+ 32030p 0 33970p 0 34030p {vddq} 35470p {vddq} 35530p 0 36970p 0 37030p {vddq} 37470p {vddq}
+ 37530p 0 38470p 0 38530p {vddq} 38970p {vddq} 39030p 0 39970p 0 40030p {vddq} 40970p {vddq}
+ 41030p 0 41470p 0 41530p {vddq} 42470p {vddq} 42530p 0 42970p 0 43030p {vddq} 43470p {vddq}
+ 43530p 0 43970p 0 44030p {vddq} 44970p {vddq} 45030p 0 45470p 0 45530p {vddq} 47470p {vddq}
+ 47530p 0 47970p 0 48030p {vddq} 48970p {vddq} 49030p 0 50470p 0 50530p {vddq} 51470p {vddq}
+ 51530p 0 51970p 0 52030p {vddq} 52470p {vddq} 52530p 0 53470p 0 53530p {vddq} 53970p {vddq}
+ 54030p 0 54470p 0 54530p {vddq} 55970p {vddq} 56030p 0 56470p 0 56530p {vddq} 57970p {vddq}
+ 58030p 0 58970p 0 59030p {vddq} 59970p {vddq} 60030p 0 60970p 0 61030p {vddq} 61470p {vddq}
+ 61530p 0 61970p 0 62030p {vddq} 62470p {vddq} 62530p 0 62970p 0 63030p {vddq} 63470p {vddq}
+ 63530p 0 63970p 0 64030p {vddq} 67470p {vddq} 67530p 0 70470p 0 70530p {vddq} 70970p {vddq}
+ 71030p 0 73470p 0 73530p {vddq} 74470p {vddq} 74530p 0)
Rdq dq_src dq_pad_tx 40 $ driver impedance
Xpadtx_dq dq_pad_tx pad
Xline_dq dq_pad_tx dq_pad_rx line_dq
Xpadrx_dq dq_pad_rx pad
Xodt_dq dq_pad_rx 0 odt

* DQS PAD PATTERN
* Idle low, then a 1 GHz clock from 2 ns whose edges line up with the DQ bit boundaries.
Vdqs dqs_src 0 PULSE(0 {vddq} 1970p 60p 60p 440p 1n)
Rdqs dqs_src dqs_pad_tx 40 $ driver impedance
Xpadtx_dqs dqs_pad_tx pad
Xline_dqs dqs_pad_tx dqs_pad_rx line_dqs
Xpadrx_dqs dqs_pad_rx pad
Xodt_dqs dqs_pad_rx 0 odt

* VREF
* Mid-swing of the terminated DQ link: a replica link held high, halved by a high-ohm divider.
Vhigh high_src 0 {vddq}
Rhigh high_src rep_tx 40
Xline_rep rep_tx rep_rx line_dq
Xodt_rep rep_rx 0 odt
Rv1 rep_rx vref 100k
Rv2 vref 0 100k
Cref vref 0 10p

* RECEIVERS
Xrx_dq dq_pad_rx vref dq_rxp dq_rxn vdd 0 rx
Xrx_dqs dqs_pad_rx vref dqs_rxp dqs_rxn vdd 0 rx
Cw_dq_rxp dq_rxp 0 {route_rx_sdl} $ receiver to delay line route
Cw_dq_rxn dq_rxn 0 {route_rx_sdl}
Cw_dqs_rxp dqs_rxp 0 {route_rx_sdl}
Cw_dqs_rxn dqs_rxn 0 {route_rx_sdl}
* unused receiver outputs, loaded like a delay line input
Xload_dq_rxn dq_rxn vdd dqpath_inv_load
Xload_dqs_rxn dqs_rxn vdd dqpath_inv_load

* DELAY LINES
* The DQ line (sdl_dq) and the strobe line (sdl) come from dqpath_sdl.spice, which outdrift.path
* writes from the cells' own port lists, connecting every port by name, so the deck follows the
* cells when their ports change.
.include dqpath_sdl.spice

* DQ DELAY LINE
* The DQ path's own line at the lane's fixed code (DQ_FINE) on tap 0.
Cw_dq_dly dq_dly 0 {route_sdl_pg} $ delay line to phase generator route

* DQS DELAY LINE
* Data and edge sections on the lines below, master section running at code 0.
Cw_ckd ckd 0 {route_sdl_pg} $ delay line to phase generator route
Cw_cke cke 0 {route_sdl_pg}
Vfd1 sfd1 0 {(1 <= coded) ? vdd : 0}
Vfd2 sfd2 0 {(2 <= coded) ? vdd : 0}
Vfd3 sfd3 0 {(3 <= coded) ? vdd : 0}
Vfd4 sfd4 0 {(4 <= coded) ? vdd : 0}
Vfd5 sfd5 0 {(5 <= coded) ? vdd : 0}
Vfd6 sfd6 0 {(6 <= coded) ? vdd : 0}
Vfd7 sfd7 0 {(7 <= coded) ? vdd : 0}
Vfd8 sfd8 0 {(8 <= coded) ? vdd : 0}
Vfd9 sfd9 0 {(9 <= coded) ? vdd : 0}
Vfd10 sfd10 0 {(10 <= coded) ? vdd : 0}
Vfd11 sfd11 0 {(11 <= coded) ? vdd : 0}
Vfd12 sfd12 0 {(12 <= coded) ? vdd : 0}
Vfd13 sfd13 0 {(13 <= coded) ? vdd : 0}
Vfd14 sfd14 0 {(14 <= coded) ? vdd : 0}
Vfd15 sfd15 0 {(15 <= coded) ? vdd : 0}
Vfd16 sfd16 0 {(16 <= coded) ? vdd : 0}
Vfd17 sfd17 0 {(17 <= coded) ? vdd : 0}
Vfd18 sfd18 0 {(18 <= coded) ? vdd : 0}
Vfd19 sfd19 0 {(19 <= coded) ? vdd : 0}
Vfd20 sfd20 0 {(20 <= coded) ? vdd : 0}
Vfd21 sfd21 0 {(21 <= coded) ? vdd : 0}
Vfd22 sfd22 0 {(22 <= coded) ? vdd : 0}
Vfd23 sfd23 0 {(23 <= coded) ? vdd : 0}
Vfd24 sfd24 0 {(24 <= coded) ? vdd : 0}
Vfd25 sfd25 0 {(25 <= coded) ? vdd : 0}
Vfd26 sfd26 0 {(26 <= coded) ? vdd : 0}
Vfd27 sfd27 0 {(27 <= coded) ? vdd : 0}
Vfd28 sfd28 0 {(28 <= coded) ? vdd : 0}
Vfd29 sfd29 0 {(29 <= coded) ? vdd : 0}
Vfd30 sfd30 0 {(30 <= coded) ? vdd : 0}
Vfd31 sfd31 0 {(31 <= coded) ? vdd : 0}
Vfd32 sfd32 0 {(32 <= coded) ? vdd : 0}
Vfd33 sfd33 0 {(33 <= coded) ? vdd : 0}
Vfd34 sfd34 0 {(34 <= coded) ? vdd : 0}
Vfd35 sfd35 0 {(35 <= coded) ? vdd : 0}
Vfd36 sfd36 0 {(36 <= coded) ? vdd : 0}
Vfd37 sfd37 0 {(37 <= coded) ? vdd : 0}
Vfd38 sfd38 0 {(38 <= coded) ? vdd : 0}
Vfd39 sfd39 0 {(39 <= coded) ? vdd : 0}
Vfd40 sfd40 0 {(40 <= coded) ? vdd : 0}
Vfd41 sfd41 0 {(41 <= coded) ? vdd : 0}
Vfd42 sfd42 0 {(42 <= coded) ? vdd : 0}
Vfd43 sfd43 0 {(43 <= coded) ? vdd : 0}
Vfd44 sfd44 0 {(44 <= coded) ? vdd : 0}
Vfd45 sfd45 0 {(45 <= coded) ? vdd : 0}
Vfd46 sfd46 0 {(46 <= coded) ? vdd : 0}
Vfd47 sfd47 0 {(47 <= coded) ? vdd : 0}
Vfd48 sfd48 0 {(48 <= coded) ? vdd : 0}
Vfd49 sfd49 0 {(49 <= coded) ? vdd : 0}
Vfd50 sfd50 0 {(50 <= coded) ? vdd : 0}
Vfd51 sfd51 0 {(51 <= coded) ? vdd : 0}
Vfd52 sfd52 0 {(52 <= coded) ? vdd : 0}
Vfd53 sfd53 0 {(53 <= coded) ? vdd : 0}
Vfd54 sfd54 0 {(54 <= coded) ? vdd : 0}
Vfd55 sfd55 0 {(55 <= coded) ? vdd : 0}
Vfd56 sfd56 0 {(56 <= coded) ? vdd : 0}
Vfd57 sfd57 0 {(57 <= coded) ? vdd : 0}
Vfd58 sfd58 0 {(58 <= coded) ? vdd : 0}
Vfd59 sfd59 0 {(59 <= coded) ? vdd : 0}
Vfd60 sfd60 0 {(60 <= coded) ? vdd : 0}
Vfd61 sfd61 0 {(61 <= coded) ? vdd : 0}
Vfd62 sfd62 0 {(62 <= coded) ? vdd : 0}
Vfd63 sfd63 0 {(63 <= coded) ? vdd : 0}
Vfd64 sfd64 0 {(64 <= coded) ? vdd : 0}
Vfd65 sfd65 0 {(65 <= coded) ? vdd : 0}
Vfd66 sfd66 0 {(66 <= coded) ? vdd : 0}
Vfd67 sfd67 0 {(67 <= coded) ? vdd : 0}
Vfd68 sfd68 0 {(68 <= coded) ? vdd : 0}
Vfd69 sfd69 0 {(69 <= coded) ? vdd : 0}
Vfd70 sfd70 0 {(70 <= coded) ? vdd : 0}
Vfd71 sfd71 0 {(71 <= coded) ? vdd : 0}
Vfd72 sfd72 0 {(72 <= coded) ? vdd : 0}
Vfd73 sfd73 0 {(73 <= coded) ? vdd : 0}
Vfd74 sfd74 0 {(74 <= coded) ? vdd : 0}
Vfd75 sfd75 0 {(75 <= coded) ? vdd : 0}
Vfd76 sfd76 0 {(76 <= coded) ? vdd : 0}
Vfd77 sfd77 0 {(77 <= coded) ? vdd : 0}
Vfd78 sfd78 0 {(78 <= coded) ? vdd : 0}
Vfd79 sfd79 0 {(79 <= coded) ? vdd : 0}
Vfd80 sfd80 0 {(80 <= coded) ? vdd : 0}
Vfd81 sfd81 0 {(81 <= coded) ? vdd : 0}
Vfd82 sfd82 0 {(82 <= coded) ? vdd : 0}
Vfd83 sfd83 0 {(83 <= coded) ? vdd : 0}
Vfd84 sfd84 0 {(84 <= coded) ? vdd : 0}
Vfd85 sfd85 0 {(85 <= coded) ? vdd : 0}
Vfd86 sfd86 0 {(86 <= coded) ? vdd : 0}
Vfd87 sfd87 0 {(87 <= coded) ? vdd : 0}
Vfd88 sfd88 0 {(88 <= coded) ? vdd : 0}
Vfd89 sfd89 0 {(89 <= coded) ? vdd : 0}
Vfd90 sfd90 0 {(90 <= coded) ? vdd : 0}
Vfd91 sfd91 0 {(91 <= coded) ? vdd : 0}
Vfd92 sfd92 0 {(92 <= coded) ? vdd : 0}
Vfd93 sfd93 0 {(93 <= coded) ? vdd : 0}
Vfd94 sfd94 0 {(94 <= coded) ? vdd : 0}
Vfd95 sfd95 0 {(95 <= coded) ? vdd : 0}
Vfd96 sfd96 0 {(96 <= coded) ? vdd : 0}
Vfd97 sfd97 0 {(97 <= coded) ? vdd : 0}
Vfd98 sfd98 0 {(98 <= coded) ? vdd : 0}
Vfd99 sfd99 0 {(99 <= coded) ? vdd : 0}
Vfd100 sfd100 0 {(100 <= coded) ? vdd : 0}
Vfd101 sfd101 0 {(101 <= coded) ? vdd : 0}
Vfd102 sfd102 0 {(102 <= coded) ? vdd : 0}
Vfd103 sfd103 0 {(103 <= coded) ? vdd : 0}
Vfd104 sfd104 0 {(104 <= coded) ? vdd : 0}
Vfd105 sfd105 0 {(105 <= coded) ? vdd : 0}
Vfd106 sfd106 0 {(106 <= coded) ? vdd : 0}
Vfd107 sfd107 0 {(107 <= coded) ? vdd : 0}
Vfd108 sfd108 0 {(108 <= coded) ? vdd : 0}
Vfd109 sfd109 0 {(109 <= coded) ? vdd : 0}
Vfd110 sfd110 0 {(110 <= coded) ? vdd : 0}
Vfd111 sfd111 0 {(111 <= coded) ? vdd : 0}
Vfd112 sfd112 0 {(112 <= coded) ? vdd : 0}
Vfd113 sfd113 0 {(113 <= coded) ? vdd : 0}
Vfd114 sfd114 0 {(114 <= coded) ? vdd : 0}
Vfd115 sfd115 0 {(115 <= coded) ? vdd : 0}
Vfd116 sfd116 0 {(116 <= coded) ? vdd : 0}
Vfd117 sfd117 0 {(117 <= coded) ? vdd : 0}
Vfd118 sfd118 0 {(118 <= coded) ? vdd : 0}
Vfd119 sfd119 0 {(119 <= coded) ? vdd : 0}
Vfd120 sfd120 0 {(120 <= coded) ? vdd : 0}
Vfd121 sfd121 0 {(121 <= coded) ? vdd : 0}
Vfd122 sfd122 0 {(122 <= coded) ? vdd : 0}
Vfd123 sfd123 0 {(123 <= coded) ? vdd : 0}
Vfd124 sfd124 0 {(124 <= coded) ? vdd : 0}
Vfd125 sfd125 0 {(125 <= coded) ? vdd : 0}
Vfd126 sfd126 0 {(126 <= coded) ? vdd : 0}
Vfd127 sfd127 0 {(127 <= coded) ? vdd : 0}
Vfd128 sfd128 0 {(128 <= coded) ? vdd : 0}
Vfd129 sfd129 0 {(129 <= coded) ? vdd : 0}
Vfd130 sfd130 0 {(130 <= coded) ? vdd : 0}
Vfd131 sfd131 0 {(131 <= coded) ? vdd : 0}
Vfd132 sfd132 0 {(132 <= coded) ? vdd : 0}
Vfd133 sfd133 0 {(133 <= coded) ? vdd : 0}
Vfd134 sfd134 0 {(134 <= coded) ? vdd : 0}
Vfd135 sfd135 0 {(135 <= coded) ? vdd : 0}
Vfd136 sfd136 0 {(136 <= coded) ? vdd : 0}
Vfd137 sfd137 0 {(137 <= coded) ? vdd : 0}
Vfd138 sfd138 0 {(138 <= coded) ? vdd : 0}
Vfd139 sfd139 0 {(139 <= coded) ? vdd : 0}
Vfd140 sfd140 0 {(140 <= coded) ? vdd : 0}
Vfd141 sfd141 0 {(141 <= coded) ? vdd : 0}
Vfd142 sfd142 0 {(142 <= coded) ? vdd : 0}
Vfd143 sfd143 0 {(143 <= coded) ? vdd : 0}
Vfd144 sfd144 0 {(144 <= coded) ? vdd : 0}
Vfd145 sfd145 0 {(145 <= coded) ? vdd : 0}
Vfd146 sfd146 0 {(146 <= coded) ? vdd : 0}
Vfd147 sfd147 0 {(147 <= coded) ? vdd : 0}
Vfd148 sfd148 0 {(148 <= coded) ? vdd : 0}
Vfd149 sfd149 0 {(149 <= coded) ? vdd : 0}
Vfd150 sfd150 0 {(150 <= coded) ? vdd : 0}
Vfd151 sfd151 0 {(151 <= coded) ? vdd : 0}
Vfd152 sfd152 0 {(152 <= coded) ? vdd : 0}
Vfd153 sfd153 0 {(153 <= coded) ? vdd : 0}
Vfd154 sfd154 0 {(154 <= coded) ? vdd : 0}
Vfd155 sfd155 0 {(155 <= coded) ? vdd : 0}
Vfd156 sfd156 0 {(156 <= coded) ? vdd : 0}
Vfd157 sfd157 0 {(157 <= coded) ? vdd : 0}
Vfd158 sfd158 0 {(158 <= coded) ? vdd : 0}
Vfd159 sfd159 0 {(159 <= coded) ? vdd : 0}
Vfd160 sfd160 0 {(160 <= coded) ? vdd : 0}
Vfd161 sfd161 0 {(161 <= coded) ? vdd : 0}
Vfd162 sfd162 0 {(162 <= coded) ? vdd : 0}
Vfd163 sfd163 0 {(163 <= coded) ? vdd : 0}
Vfd164 sfd164 0 {(164 <= coded) ? vdd : 0}
Vfd165 sfd165 0 {(165 <= coded) ? vdd : 0}
Vfd166 sfd166 0 {(166 <= coded) ? vdd : 0}
Vfd167 sfd167 0 {(167 <= coded) ? vdd : 0}
Vfd168 sfd168 0 {(168 <= coded) ? vdd : 0}
Vfd169 sfd169 0 {(169 <= coded) ? vdd : 0}
Vfd170 sfd170 0 {(170 <= coded) ? vdd : 0}
Vfd171 sfd171 0 {(171 <= coded) ? vdd : 0}
Vfd172 sfd172 0 {(172 <= coded) ? vdd : 0}
Vfd173 sfd173 0 {(173 <= coded) ? vdd : 0}
Vfd174 sfd174 0 {(174 <= coded) ? vdd : 0}
Vfd175 sfd175 0 {(175 <= coded) ? vdd : 0}
Vfd176 sfd176 0 {(176 <= coded) ? vdd : 0}
Vfd177 sfd177 0 {(177 <= coded) ? vdd : 0}
Vfd178 sfd178 0 {(178 <= coded) ? vdd : 0}
Vfd179 sfd179 0 {(179 <= coded) ? vdd : 0}
Vfd180 sfd180 0 {(180 <= coded) ? vdd : 0}
Vfd181 sfd181 0 {(181 <= coded) ? vdd : 0}
Vfd182 sfd182 0 {(182 <= coded) ? vdd : 0}
Vfd183 sfd183 0 {(183 <= coded) ? vdd : 0}
Vfd184 sfd184 0 {(184 <= coded) ? vdd : 0}
Vfd185 sfd185 0 {(185 <= coded) ? vdd : 0}
Vfd186 sfd186 0 {(186 <= coded) ? vdd : 0}
Vfd187 sfd187 0 {(187 <= coded) ? vdd : 0}
Vfd188 sfd188 0 {(188 <= coded) ? vdd : 0}
Vfd189 sfd189 0 {(189 <= coded) ? vdd : 0}
Vfd190 sfd190 0 {(190 <= coded) ? vdd : 0}
Vfd191 sfd191 0 {(191 <= coded) ? vdd : 0}
Vfd192 sfd192 0 {(192 <= coded) ? vdd : 0}
Vfd193 sfd193 0 {(193 <= coded) ? vdd : 0}
Vfd194 sfd194 0 {(194 <= coded) ? vdd : 0}
Vfd195 sfd195 0 {(195 <= coded) ? vdd : 0}
Vfd196 sfd196 0 {(196 <= coded) ? vdd : 0}
Vfd197 sfd197 0 {(197 <= coded) ? vdd : 0}
Vfd198 sfd198 0 {(198 <= coded) ? vdd : 0}
Vfd199 sfd199 0 {(199 <= coded) ? vdd : 0}
Vfd200 sfd200 0 {(200 <= coded) ? vdd : 0}
Vfd201 sfd201 0 {(201 <= coded) ? vdd : 0}
Vfd202 sfd202 0 {(202 <= coded) ? vdd : 0}
Vfd203 sfd203 0 {(203 <= coded) ? vdd : 0}
Vfd204 sfd204 0 {(204 <= coded) ? vdd : 0}
Vfd205 sfd205 0 {(205 <= coded) ? vdd : 0}
Vfd206 sfd206 0 {(206 <= coded) ? vdd : 0}
Vfd207 sfd207 0 {(207 <= coded) ? vdd : 0}
Vfd208 sfd208 0 {(208 <= coded) ? vdd : 0}
Vfd209 sfd209 0 {(209 <= coded) ? vdd : 0}
Vfd210 sfd210 0 {(210 <= coded) ? vdd : 0}
Vfd211 sfd211 0 {(211 <= coded) ? vdd : 0}
Vfd212 sfd212 0 {(212 <= coded) ? vdd : 0}
Vfd213 sfd213 0 {(213 <= coded) ? vdd : 0}
Vfd214 sfd214 0 {(214 <= coded) ? vdd : 0}
Vfd215 sfd215 0 {(215 <= coded) ? vdd : 0}
Vfd216 sfd216 0 {(216 <= coded) ? vdd : 0}
Vfd217 sfd217 0 {(217 <= coded) ? vdd : 0}
Vfd218 sfd218 0 {(218 <= coded) ? vdd : 0}
Vfd219 sfd219 0 {(219 <= coded) ? vdd : 0}
Vfd220 sfd220 0 {(220 <= coded) ? vdd : 0}
Vfd221 sfd221 0 {(221 <= coded) ? vdd : 0}
Vfd222 sfd222 0 {(222 <= coded) ? vdd : 0}
Vfd223 sfd223 0 {(223 <= coded) ? vdd : 0}
Vfd224 sfd224 0 {(224 <= coded) ? vdd : 0}
Vfd225 sfd225 0 {(225 <= coded) ? vdd : 0}
Vfd226 sfd226 0 {(226 <= coded) ? vdd : 0}
Vfd227 sfd227 0 {(227 <= coded) ? vdd : 0}
Vfd228 sfd228 0 {(228 <= coded) ? vdd : 0}
Vfd229 sfd229 0 {(229 <= coded) ? vdd : 0}
Vfd230 sfd230 0 {(230 <= coded) ? vdd : 0}
Vfd231 sfd231 0 {(231 <= coded) ? vdd : 0}
Vfd232 sfd232 0 {(232 <= coded) ? vdd : 0}
Vfd233 sfd233 0 {(233 <= coded) ? vdd : 0}
Vfd234 sfd234 0 {(234 <= coded) ? vdd : 0}
Vfd235 sfd235 0 {(235 <= coded) ? vdd : 0}
Vfd236 sfd236 0 {(236 <= coded) ? vdd : 0}
Vfd237 sfd237 0 {(237 <= coded) ? vdd : 0}
Vfd238 sfd238 0 {(238 <= coded) ? vdd : 0}
Vfd239 sfd239 0 {(239 <= coded) ? vdd : 0}
Vfd240 sfd240 0 {(240 <= coded) ? vdd : 0}
Vfd241 sfd241 0 {(241 <= coded) ? vdd : 0}
Vfd242 sfd242 0 {(242 <= coded) ? vdd : 0}
Vfd243 sfd243 0 {(243 <= coded) ? vdd : 0}
Vfd244 sfd244 0 {(244 <= coded) ? vdd : 0}
Vfd245 sfd245 0 {(245 <= coded) ? vdd : 0}
Vfd246 sfd246 0 {(246 <= coded) ? vdd : 0}
Vfd247 sfd247 0 {(247 <= coded) ? vdd : 0}
Vfd248 sfd248 0 {(248 <= coded) ? vdd : 0}
Vfd249 sfd249 0 {(249 <= coded) ? vdd : 0}
Vfd250 sfd250 0 {(250 <= coded) ? vdd : 0}
Vfd251 sfd251 0 {(251 <= coded) ? vdd : 0}
Vfd252 sfd252 0 {(252 <= coded) ? vdd : 0}
Vfd253 sfd253 0 {(253 <= coded) ? vdd : 0}
Vfd254 sfd254 0 {(254 <= coded) ? vdd : 0}
Vfd255 sfd255 0 {(255 <= coded) ? vdd : 0}
Vfe1 sfe1 0 {(1 <= codee) ? vdd : 0}
Vfe2 sfe2 0 {(2 <= codee) ? vdd : 0}
Vfe3 sfe3 0 {(3 <= codee) ? vdd : 0}
Vfe4 sfe4 0 {(4 <= codee) ? vdd : 0}
Vfe5 sfe5 0 {(5 <= codee) ? vdd : 0}
Vfe6 sfe6 0 {(6 <= codee) ? vdd : 0}
Vfe7 sfe7 0 {(7 <= codee) ? vdd : 0}
Vfe8 sfe8 0 {(8 <= codee) ? vdd : 0}
Vfe9 sfe9 0 {(9 <= codee) ? vdd : 0}
Vfe10 sfe10 0 {(10 <= codee) ? vdd : 0}
Vfe11 sfe11 0 {(11 <= codee) ? vdd : 0}
Vfe12 sfe12 0 {(12 <= codee) ? vdd : 0}
Vfe13 sfe13 0 {(13 <= codee) ? vdd : 0}
Vfe14 sfe14 0 {(14 <= codee) ? vdd : 0}
Vfe15 sfe15 0 {(15 <= codee) ? vdd : 0}
Vfe16 sfe16 0 {(16 <= codee) ? vdd : 0}
Vfe17 sfe17 0 {(17 <= codee) ? vdd : 0}
Vfe18 sfe18 0 {(18 <= codee) ? vdd : 0}
Vfe19 sfe19 0 {(19 <= codee) ? vdd : 0}
Vfe20 sfe20 0 {(20 <= codee) ? vdd : 0}
Vfe21 sfe21 0 {(21 <= codee) ? vdd : 0}
Vfe22 sfe22 0 {(22 <= codee) ? vdd : 0}
Vfe23 sfe23 0 {(23 <= codee) ? vdd : 0}
Vfe24 sfe24 0 {(24 <= codee) ? vdd : 0}
Vfe25 sfe25 0 {(25 <= codee) ? vdd : 0}
Vfe26 sfe26 0 {(26 <= codee) ? vdd : 0}
Vfe27 sfe27 0 {(27 <= codee) ? vdd : 0}
Vfe28 sfe28 0 {(28 <= codee) ? vdd : 0}
Vfe29 sfe29 0 {(29 <= codee) ? vdd : 0}
Vfe30 sfe30 0 {(30 <= codee) ? vdd : 0}
Vfe31 sfe31 0 {(31 <= codee) ? vdd : 0}
Vfe32 sfe32 0 {(32 <= codee) ? vdd : 0}
Vfe33 sfe33 0 {(33 <= codee) ? vdd : 0}
Vfe34 sfe34 0 {(34 <= codee) ? vdd : 0}
Vfe35 sfe35 0 {(35 <= codee) ? vdd : 0}
Vfe36 sfe36 0 {(36 <= codee) ? vdd : 0}
Vfe37 sfe37 0 {(37 <= codee) ? vdd : 0}
Vfe38 sfe38 0 {(38 <= codee) ? vdd : 0}
Vfe39 sfe39 0 {(39 <= codee) ? vdd : 0}
Vfe40 sfe40 0 {(40 <= codee) ? vdd : 0}
Vfe41 sfe41 0 {(41 <= codee) ? vdd : 0}
Vfe42 sfe42 0 {(42 <= codee) ? vdd : 0}
Vfe43 sfe43 0 {(43 <= codee) ? vdd : 0}
Vfe44 sfe44 0 {(44 <= codee) ? vdd : 0}
Vfe45 sfe45 0 {(45 <= codee) ? vdd : 0}
Vfe46 sfe46 0 {(46 <= codee) ? vdd : 0}
Vfe47 sfe47 0 {(47 <= codee) ? vdd : 0}
Vfe48 sfe48 0 {(48 <= codee) ? vdd : 0}
Vfe49 sfe49 0 {(49 <= codee) ? vdd : 0}
Vfe50 sfe50 0 {(50 <= codee) ? vdd : 0}
Vfe51 sfe51 0 {(51 <= codee) ? vdd : 0}
Vfe52 sfe52 0 {(52 <= codee) ? vdd : 0}
Vfe53 sfe53 0 {(53 <= codee) ? vdd : 0}
Vfe54 sfe54 0 {(54 <= codee) ? vdd : 0}
Vfe55 sfe55 0 {(55 <= codee) ? vdd : 0}
Vfe56 sfe56 0 {(56 <= codee) ? vdd : 0}
Vfe57 sfe57 0 {(57 <= codee) ? vdd : 0}
Vfe58 sfe58 0 {(58 <= codee) ? vdd : 0}
Vfe59 sfe59 0 {(59 <= codee) ? vdd : 0}
Vfe60 sfe60 0 {(60 <= codee) ? vdd : 0}
Vfe61 sfe61 0 {(61 <= codee) ? vdd : 0}
Vfe62 sfe62 0 {(62 <= codee) ? vdd : 0}
Vfe63 sfe63 0 {(63 <= codee) ? vdd : 0}
Vfe64 sfe64 0 {(64 <= codee) ? vdd : 0}
Vfe65 sfe65 0 {(65 <= codee) ? vdd : 0}
Vfe66 sfe66 0 {(66 <= codee) ? vdd : 0}
Vfe67 sfe67 0 {(67 <= codee) ? vdd : 0}
Vfe68 sfe68 0 {(68 <= codee) ? vdd : 0}
Vfe69 sfe69 0 {(69 <= codee) ? vdd : 0}
Vfe70 sfe70 0 {(70 <= codee) ? vdd : 0}
Vfe71 sfe71 0 {(71 <= codee) ? vdd : 0}
Vfe72 sfe72 0 {(72 <= codee) ? vdd : 0}
Vfe73 sfe73 0 {(73 <= codee) ? vdd : 0}
Vfe74 sfe74 0 {(74 <= codee) ? vdd : 0}
Vfe75 sfe75 0 {(75 <= codee) ? vdd : 0}
Vfe76 sfe76 0 {(76 <= codee) ? vdd : 0}
Vfe77 sfe77 0 {(77 <= codee) ? vdd : 0}
Vfe78 sfe78 0 {(78 <= codee) ? vdd : 0}
Vfe79 sfe79 0 {(79 <= codee) ? vdd : 0}
Vfe80 sfe80 0 {(80 <= codee) ? vdd : 0}
Vfe81 sfe81 0 {(81 <= codee) ? vdd : 0}
Vfe82 sfe82 0 {(82 <= codee) ? vdd : 0}
Vfe83 sfe83 0 {(83 <= codee) ? vdd : 0}
Vfe84 sfe84 0 {(84 <= codee) ? vdd : 0}
Vfe85 sfe85 0 {(85 <= codee) ? vdd : 0}
Vfe86 sfe86 0 {(86 <= codee) ? vdd : 0}
Vfe87 sfe87 0 {(87 <= codee) ? vdd : 0}
Vfe88 sfe88 0 {(88 <= codee) ? vdd : 0}
Vfe89 sfe89 0 {(89 <= codee) ? vdd : 0}
Vfe90 sfe90 0 {(90 <= codee) ? vdd : 0}
Vfe91 sfe91 0 {(91 <= codee) ? vdd : 0}
Vfe92 sfe92 0 {(92 <= codee) ? vdd : 0}
Vfe93 sfe93 0 {(93 <= codee) ? vdd : 0}
Vfe94 sfe94 0 {(94 <= codee) ? vdd : 0}
Vfe95 sfe95 0 {(95 <= codee) ? vdd : 0}
Vfe96 sfe96 0 {(96 <= codee) ? vdd : 0}
Vfe97 sfe97 0 {(97 <= codee) ? vdd : 0}
Vfe98 sfe98 0 {(98 <= codee) ? vdd : 0}
Vfe99 sfe99 0 {(99 <= codee) ? vdd : 0}
Vfe100 sfe100 0 {(100 <= codee) ? vdd : 0}
Vfe101 sfe101 0 {(101 <= codee) ? vdd : 0}
Vfe102 sfe102 0 {(102 <= codee) ? vdd : 0}
Vfe103 sfe103 0 {(103 <= codee) ? vdd : 0}
Vfe104 sfe104 0 {(104 <= codee) ? vdd : 0}
Vfe105 sfe105 0 {(105 <= codee) ? vdd : 0}
Vfe106 sfe106 0 {(106 <= codee) ? vdd : 0}
Vfe107 sfe107 0 {(107 <= codee) ? vdd : 0}
Vfe108 sfe108 0 {(108 <= codee) ? vdd : 0}
Vfe109 sfe109 0 {(109 <= codee) ? vdd : 0}
Vfe110 sfe110 0 {(110 <= codee) ? vdd : 0}
Vfe111 sfe111 0 {(111 <= codee) ? vdd : 0}
Vfe112 sfe112 0 {(112 <= codee) ? vdd : 0}
Vfe113 sfe113 0 {(113 <= codee) ? vdd : 0}
Vfe114 sfe114 0 {(114 <= codee) ? vdd : 0}
Vfe115 sfe115 0 {(115 <= codee) ? vdd : 0}
Vfe116 sfe116 0 {(116 <= codee) ? vdd : 0}
Vfe117 sfe117 0 {(117 <= codee) ? vdd : 0}
Vfe118 sfe118 0 {(118 <= codee) ? vdd : 0}
Vfe119 sfe119 0 {(119 <= codee) ? vdd : 0}
Vfe120 sfe120 0 {(120 <= codee) ? vdd : 0}
Vfe121 sfe121 0 {(121 <= codee) ? vdd : 0}
Vfe122 sfe122 0 {(122 <= codee) ? vdd : 0}
Vfe123 sfe123 0 {(123 <= codee) ? vdd : 0}
Vfe124 sfe124 0 {(124 <= codee) ? vdd : 0}
Vfe125 sfe125 0 {(125 <= codee) ? vdd : 0}
Vfe126 sfe126 0 {(126 <= codee) ? vdd : 0}
Vfe127 sfe127 0 {(127 <= codee) ? vdd : 0}
Vfe128 sfe128 0 {(128 <= codee) ? vdd : 0}
Vfe129 sfe129 0 {(129 <= codee) ? vdd : 0}
Vfe130 sfe130 0 {(130 <= codee) ? vdd : 0}
Vfe131 sfe131 0 {(131 <= codee) ? vdd : 0}
Vfe132 sfe132 0 {(132 <= codee) ? vdd : 0}
Vfe133 sfe133 0 {(133 <= codee) ? vdd : 0}
Vfe134 sfe134 0 {(134 <= codee) ? vdd : 0}
Vfe135 sfe135 0 {(135 <= codee) ? vdd : 0}
Vfe136 sfe136 0 {(136 <= codee) ? vdd : 0}
Vfe137 sfe137 0 {(137 <= codee) ? vdd : 0}
Vfe138 sfe138 0 {(138 <= codee) ? vdd : 0}
Vfe139 sfe139 0 {(139 <= codee) ? vdd : 0}
Vfe140 sfe140 0 {(140 <= codee) ? vdd : 0}
Vfe141 sfe141 0 {(141 <= codee) ? vdd : 0}
Vfe142 sfe142 0 {(142 <= codee) ? vdd : 0}
Vfe143 sfe143 0 {(143 <= codee) ? vdd : 0}
Vfe144 sfe144 0 {(144 <= codee) ? vdd : 0}
Vfe145 sfe145 0 {(145 <= codee) ? vdd : 0}
Vfe146 sfe146 0 {(146 <= codee) ? vdd : 0}
Vfe147 sfe147 0 {(147 <= codee) ? vdd : 0}
Vfe148 sfe148 0 {(148 <= codee) ? vdd : 0}
Vfe149 sfe149 0 {(149 <= codee) ? vdd : 0}
Vfe150 sfe150 0 {(150 <= codee) ? vdd : 0}
Vfe151 sfe151 0 {(151 <= codee) ? vdd : 0}
Vfe152 sfe152 0 {(152 <= codee) ? vdd : 0}
Vfe153 sfe153 0 {(153 <= codee) ? vdd : 0}
Vfe154 sfe154 0 {(154 <= codee) ? vdd : 0}
Vfe155 sfe155 0 {(155 <= codee) ? vdd : 0}
Vfe156 sfe156 0 {(156 <= codee) ? vdd : 0}
Vfe157 sfe157 0 {(157 <= codee) ? vdd : 0}
Vfe158 sfe158 0 {(158 <= codee) ? vdd : 0}
Vfe159 sfe159 0 {(159 <= codee) ? vdd : 0}
Vfe160 sfe160 0 {(160 <= codee) ? vdd : 0}
Vfe161 sfe161 0 {(161 <= codee) ? vdd : 0}
Vfe162 sfe162 0 {(162 <= codee) ? vdd : 0}
Vfe163 sfe163 0 {(163 <= codee) ? vdd : 0}
Vfe164 sfe164 0 {(164 <= codee) ? vdd : 0}
Vfe165 sfe165 0 {(165 <= codee) ? vdd : 0}
Vfe166 sfe166 0 {(166 <= codee) ? vdd : 0}
Vfe167 sfe167 0 {(167 <= codee) ? vdd : 0}
Vfe168 sfe168 0 {(168 <= codee) ? vdd : 0}
Vfe169 sfe169 0 {(169 <= codee) ? vdd : 0}
Vfe170 sfe170 0 {(170 <= codee) ? vdd : 0}
Vfe171 sfe171 0 {(171 <= codee) ? vdd : 0}
Vfe172 sfe172 0 {(172 <= codee) ? vdd : 0}
Vfe173 sfe173 0 {(173 <= codee) ? vdd : 0}
Vfe174 sfe174 0 {(174 <= codee) ? vdd : 0}
Vfe175 sfe175 0 {(175 <= codee) ? vdd : 0}
Vfe176 sfe176 0 {(176 <= codee) ? vdd : 0}
Vfe177 sfe177 0 {(177 <= codee) ? vdd : 0}
Vfe178 sfe178 0 {(178 <= codee) ? vdd : 0}
Vfe179 sfe179 0 {(179 <= codee) ? vdd : 0}
Vfe180 sfe180 0 {(180 <= codee) ? vdd : 0}
Vfe181 sfe181 0 {(181 <= codee) ? vdd : 0}
Vfe182 sfe182 0 {(182 <= codee) ? vdd : 0}
Vfe183 sfe183 0 {(183 <= codee) ? vdd : 0}
Vfe184 sfe184 0 {(184 <= codee) ? vdd : 0}
Vfe185 sfe185 0 {(185 <= codee) ? vdd : 0}
Vfe186 sfe186 0 {(186 <= codee) ? vdd : 0}
Vfe187 sfe187 0 {(187 <= codee) ? vdd : 0}
Vfe188 sfe188 0 {(188 <= codee) ? vdd : 0}
Vfe189 sfe189 0 {(189 <= codee) ? vdd : 0}
Vfe190 sfe190 0 {(190 <= codee) ? vdd : 0}
Vfe191 sfe191 0 {(191 <= codee) ? vdd : 0}
Vfe192 sfe192 0 {(192 <= codee) ? vdd : 0}
Vfe193 sfe193 0 {(193 <= codee) ? vdd : 0}
Vfe194 sfe194 0 {(194 <= codee) ? vdd : 0}
Vfe195 sfe195 0 {(195 <= codee) ? vdd : 0}
Vfe196 sfe196 0 {(196 <= codee) ? vdd : 0}
Vfe197 sfe197 0 {(197 <= codee) ? vdd : 0}
Vfe198 sfe198 0 {(198 <= codee) ? vdd : 0}
Vfe199 sfe199 0 {(199 <= codee) ? vdd : 0}
Vfe200 sfe200 0 {(200 <= codee) ? vdd : 0}
Vfe201 sfe201 0 {(201 <= codee) ? vdd : 0}
Vfe202 sfe202 0 {(202 <= codee) ? vdd : 0}
Vfe203 sfe203 0 {(203 <= codee) ? vdd : 0}
Vfe204 sfe204 0 {(204 <= codee) ? vdd : 0}
Vfe205 sfe205 0 {(205 <= codee) ? vdd : 0}
Vfe206 sfe206 0 {(206 <= codee) ? vdd : 0}
Vfe207 sfe207 0 {(207 <= codee) ? vdd : 0}
Vfe208 sfe208 0 {(208 <= codee) ? vdd : 0}
Vfe209 sfe209 0 {(209 <= codee) ? vdd : 0}
Vfe210 sfe210 0 {(210 <= codee) ? vdd : 0}
Vfe211 sfe211 0 {(211 <= codee) ? vdd : 0}
Vfe212 sfe212 0 {(212 <= codee) ? vdd : 0}
Vfe213 sfe213 0 {(213 <= codee) ? vdd : 0}
Vfe214 sfe214 0 {(214 <= codee) ? vdd : 0}
Vfe215 sfe215 0 {(215 <= codee) ? vdd : 0}
Vfe216 sfe216 0 {(216 <= codee) ? vdd : 0}
Vfe217 sfe217 0 {(217 <= codee) ? vdd : 0}
Vfe218 sfe218 0 {(218 <= codee) ? vdd : 0}
Vfe219 sfe219 0 {(219 <= codee) ? vdd : 0}
Vfe220 sfe220 0 {(220 <= codee) ? vdd : 0}
Vfe221 sfe221 0 {(221 <= codee) ? vdd : 0}
Vfe222 sfe222 0 {(222 <= codee) ? vdd : 0}
Vfe223 sfe223 0 {(223 <= codee) ? vdd : 0}
Vfe224 sfe224 0 {(224 <= codee) ? vdd : 0}
Vfe225 sfe225 0 {(225 <= codee) ? vdd : 0}
Vfe226 sfe226 0 {(226 <= codee) ? vdd : 0}
Vfe227 sfe227 0 {(227 <= codee) ? vdd : 0}
Vfe228 sfe228 0 {(228 <= codee) ? vdd : 0}
Vfe229 sfe229 0 {(229 <= codee) ? vdd : 0}
Vfe230 sfe230 0 {(230 <= codee) ? vdd : 0}
Vfe231 sfe231 0 {(231 <= codee) ? vdd : 0}
Vfe232 sfe232 0 {(232 <= codee) ? vdd : 0}
Vfe233 sfe233 0 {(233 <= codee) ? vdd : 0}
Vfe234 sfe234 0 {(234 <= codee) ? vdd : 0}
Vfe235 sfe235 0 {(235 <= codee) ? vdd : 0}
Vfe236 sfe236 0 {(236 <= codee) ? vdd : 0}
Vfe237 sfe237 0 {(237 <= codee) ? vdd : 0}
Vfe238 sfe238 0 {(238 <= codee) ? vdd : 0}
Vfe239 sfe239 0 {(239 <= codee) ? vdd : 0}
Vfe240 sfe240 0 {(240 <= codee) ? vdd : 0}
Vfe241 sfe241 0 {(241 <= codee) ? vdd : 0}
Vfe242 sfe242 0 {(242 <= codee) ? vdd : 0}
Vfe243 sfe243 0 {(243 <= codee) ? vdd : 0}
Vfe244 sfe244 0 {(244 <= codee) ? vdd : 0}
Vfe245 sfe245 0 {(245 <= codee) ? vdd : 0}
Vfe246 sfe246 0 {(246 <= codee) ? vdd : 0}
Vfe247 sfe247 0 {(247 <= codee) ? vdd : 0}
Vfe248 sfe248 0 {(248 <= codee) ? vdd : 0}
Vfe249 sfe249 0 {(249 <= codee) ? vdd : 0}
Vfe250 sfe250 0 {(250 <= codee) ? vdd : 0}
Vfe251 sfe251 0 {(251 <= codee) ? vdd : 0}
Vfe252 sfe252 0 {(252 <= codee) ? vdd : 0}
Vfe253 sfe253 0 {(253 <= codee) ? vdd : 0}
Vfe254 sfe254 0 {(254 <= codee) ? vdd : 0}
Vfe255 sfe255 0 {(255 <= codee) ? vdd : 0}

* PHASE GENERATOR
* Reset released at 1.5 ns with the strobe idle low.
Vrst rst_src 0 PWL(0 {vdd} 1.5n {vdd} 1.54n 0)
Rrst rst_src pg_rst 100
Xpg ckd cke pg_rst dq_dly ckd0 ckd1 ckd2 ckd3 cke0 cke1 cke2 cke3 rclk dq dqb vdd 0 phgen
Cw_dq dq 0 {route_dq_smp} $ route to the eight samplers
Cw_dqb dqb 0 {route_dq_smp}

* SAMPLERS
Xs0 dq dqb ckd0 q0 qb0 vdd 0 sampler
Xs1 dq dqb ckd1 q1 qb1 vdd 0 sampler
Xs2 dq dqb ckd2 q2 qb2 vdd 0 sampler
Xs3 dq dqb ckd3 q3 qb3 vdd 0 sampler
Xs4 dq dqb cke0 q4 qb4 vdd 0 sampler
Xs5 dq dqb cke1 q5 qb5 vdd 0 sampler
Xs6 dq dqb cke2 q6 qb6 vdd 0 sampler
Xs7 dq dqb cke3 q7 qb7 vdd 0 sampler
Cw_q0 q0 0 {route_logic} $ one deserialiser input and its wire
Cw_q1 q1 0 {route_logic}
Cw_q2 q2 0 {route_logic}
Cw_q3 q3 0 {route_logic}
Cw_q4 q4 0 {route_logic}
Cw_q5 q5 0 {route_logic}
Cw_q6 q6 0 {route_logic}
Cw_q7 q7 0 {route_logic}
Cw_qb0 qb0 0 8f $ unused output and its wire
Cw_qb1 qb1 0 8f
Cw_qb2 qb2 0 8f
Cw_qb3 qb3 0 8f
Cw_qb4 qb4 0 8f
Cw_qb5 qb5 0 8f
Cw_qb6 qb6 0 8f
Cw_qb7 qb7 0 8f

* SAMPLER CLOCK ROUTES AND DESERIALISER CLOCK INPUTS
Cw_ckd0 ckd0 0 {route_clock}
Cw_ckd1 ckd1 0 {route_clock}
Cw_ckd2 ckd2 0 {route_clock}
Cw_ckd3 ckd3 0 {route_clock}
Cw_cke0 cke0 0 {route_clock}
Cw_cke1 cke1 0 {route_clock}
Cw_cke2 cke2 0 {route_clock}
Cw_cke3 cke3 0 {route_clock}
Cw_rclk rclk 0 {route_logic}
Xdes_ckd0 ckd0 vdd dqpath_deser_clk
Xdes_ckd1 ckd1 vdd dqpath_deser_clk
Xdes_cke3 cke3 vdd dqpath_deser_clk
Xdes_rclk rclk vdd dqpath_deser_clk

.subckt dqpath_inv_load in vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt dqpath_deser_clk in vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cout out 0 5f
.ends

* ANALYSIS
.save v(dq_src) v(dq_pad_rx) v(vref) v(dq_rxp) v(dq_dly) v(dq) v(dqb) v(dqs_pad_rx) v(dqs_rxp)
+ v(ckd) v(cke) v(xpg.ck_d) v(xpg.ckb_d) v(xpg.ck_e) v(xpg.ckb_e) v(ckd0) v(ckd1) v(ckd2) v(ckd3)
+ v(cke0) v(cke1) v(cke2) v(cke3)
.tran 5p 81.0n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata dqpath.txt v(dq_src) v(dq_pad_rx) v(vref) v(dq_rxp) v(dq_dly) v(dq) v(dqb) v(dqs_pad_rx)
+ v(dqs_rxp) v(ckd) v(cke) v(xpg.ck_d) v(xpg.ckb_d) v(xpg.ck_e) v(xpg.ckb_e) v(ckd0) v(ckd1)
+ v(ckd2) v(ckd3) v(cke0) v(cke1) v(cke2) v(cke3)
.endc
.end
