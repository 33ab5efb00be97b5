# 86 Wiring of the PMOS load nodes

Magic's extraction of menta_gm gave the PMOS load nodes 45.3 fF (load_p) and 35.9 fF (load_n), summed over every coupling of the net. The load row is drawn as ABBA units of two fingers, so the load_p strips lie at both ends of the 163 um row and the load_n strips in its middle. Each source/drain track ran only from its own strips to its trunk, so the load_p track spanned the whole row and the load_n track only the 33 um between its two drain strips. The load_p track also lay between the vdd and load_n tracks, while load_n had load_p on one side only. Each load node lies inside its PMOS boost loop, so the two loops saw different poles.

The row now draws every source/drain track over one common span, the order of the tracks is load_p, vdd, load_n, so that each load track has vdd on one side and nothing on the other, and the track pitch of this row is doubled to 1.6 um to keep the longer load_n track from adding its full length of coupling to vdd. The table below gives the extracted capacitance (`signoff extract signoff/menta_core.toml menta_gm`, sum of every coupling of the net).

| Drawing | load_p | load_n |
|---|---|---|
| before | 45.3 fF | 35.9 fF |
| common span, pitch 0.8 um | 52.7 fF | 52.6 fF |
| common span, pitch 1.6 um (kept) | 47.7 fF | 48.0 fF |

The boost bench on the extracted cell (`signoff sim signoff/menta.toml boost --corner tt,ss_cold,ss_hot,ff_hot --samples 0`) reads the figures below, with the sinks and the pair of note 87 drawn as well.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| boost.boost_pm_deg | at least 45 | 52.9 | 48.8 | 51.3 | 56.1 |
| boost.pboost_pm_deg | | 74.7 | 76.3 | 74.8 | 76.3 |
| boost.nboost_pm_deg | | 52.9 | 48.8 | 51.3 | 56.1 |

The NMOS loops still set the margin, as in note 48 (52.9, 48.9, 51.3 and 56.1 degrees before), and the PMOS loops keep 74.7 to 76.3 degrees, where 76.3 is the bound of the conversion for a step without overshoot.
