* DIPSHA record timing

* Carry the record's timing into the control section and the post-processing as node levels.
vinfots0 infots0 0 {ts0}
vinfotck infotck 0 {tck}
vinfofirst infofirst 0 {first}
vinfocount infocount 0 {count}
vinfofin infofin 0 {fin}
vinforamp inforamp 0 {tramp}
vinfoain infoain 0 {ain}
