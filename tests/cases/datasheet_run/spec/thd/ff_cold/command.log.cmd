cd /work/main && bash -e -o pipefail -c 'tclsh benches/thd.tcl'
