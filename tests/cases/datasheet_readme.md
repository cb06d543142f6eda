# block

Text before the diagram.

```
 IN --[csa]-- OUT
```

## Frame

A frame of two phases.

| Phase | Clocks |
|---|---|
| reset | 0 to 10 |

## Use

| Command | What it does |
|---|---|
| `make typ` | one frame |
