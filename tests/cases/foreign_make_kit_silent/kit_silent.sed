# Deliberate test bug: in a copy of flow/foreign.mk the kit call of `foreign` is replaced by `false` (exit 1 as on findings, no output, no report)
/^foreign:$/,/^$/s|kit/plumbrow check |false |
