# A sign-off record (build/block/signoff/signoff.json) that still holds absolute commands, as the block flow
# once wrote them; @exe@, @kit@ and @root@ are filled with this machine's $PYTHON_EXE, $PDK_ROOT and checkout.
drc_cmd: "@exe@ @kit@/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=@root@/build/block/signoff/tide_block.gds --topcell=tide_block --run_dir=@root@/build/block/signoff/drc --mp=4"
lvs_cmd: "@exe@ @kit@/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --path=@root@/build/block/signoff/tide_block.gds --topcell=tide_block --run_dir=@root@/build/block/signoff/lvs --mp=4"
drc_markers: {}
lvs_match: true
density: {}
