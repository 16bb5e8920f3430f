rules: [{name: M1.b}]
