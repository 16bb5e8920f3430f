# Malformed CDL: each case is the body of `header` up to .ENDS; `line` is the line the error must name and
# `msg` (a regular expression) what it must say.
header: |
  .SUBCKT c a b VDD VSS
cases:
  - body: |
      MN0 a b VSS VSS sg13_foo W=1u L=1u
    line: 2
    msg: 'MN0 .*unknown model ''sg13_foo'''
  - body: |
      MN0 a b VSS VSS nmos W=1u L=1u
    line: 2
    msg: 'MN0 .*unknown model'
  - body: |
      *.PININFO a:I q:O
    line: 2
    msg: 'PININFO pin ''q'''
  - body: |
      *.PININFO a:Z
    line: 2
    msg: 'malformed PININFO entry ''a:Z'''
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos L=1u
    line: 2
    msg: 'MN0 .*missing W'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos w=1u
    line: 2
    msg: 'MN0 .*missing L'
  - body: |
      MN0 a b VSS sg13_lv_nmos W=1u L=1u
    line: 2
    msg: 'MN0 .*3 terminals'
  - body: |
      MN0 a b VSS VSS VSS sg13_lv_nmos W=1u L=1u
    line: 2
    msg: 'MN0 .*5 terminals'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=0 L=1u
    line: 2
    msg: 'MN0 .*w=0 must be positive'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=1u L=-1u
    line: 2
    msg: 'MN0 .*l=-1u must be positive'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=1u L=1u m=0
    line: 2
    msg: 'MN0 .*m=0 must be positive'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=1u L=1u ng=-2
    line: 2
    msg: 'MN0 .*ng=-2 must be positive'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=1u L=1u ng=1.5
    line: 2
    msg: 'MN0 .*ng=1.5 must be an integer'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=1x L=1u
    line: 2
    msg: 'MN0 .*malformed number w=1x'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=1.2.3u L=1u
    line: 2
    msg: 'MN0 .*malformed number'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=0.74 L=0.13u
    line: 2
    msg: 'MN0 .*unit missing'
  - body: |
      MN0 a b VSS VSS sg13_lv_nmos W=1u L=1u

      MN0 b a VSS VSS sg13_lv_nmos
      + W=1u L=1u
    line: 4
    msg: 'duplicate device name MN0'
  - body: |
      XI0 a b nosuch
    line: 2
    msg: 'XI0 .*unknown subckt nosuch'
  - body: |
      XI0 a b / c
    line: 2
    msg: 'XI0 .*2 nets, c has 4 pins'
  - body: |
      DD0 a b dantenna
    line: 2
    msg: 'unsupported element DD0'
  - body: |
      .SUBCKT d x
    line: 2
    msg: 'nested \.SUBCKT'
