| cell | tPLH ps |
| a | 491 |
