# Deliberate test bug: the recipe of `foreign` in a copy of flow/foreign.mk is replaced by a no-op (the target exists and exits 0, nothing runs)
/^foreign:$/,/^$/{
  /^foreign:$/!{/^$/!d}
  /^foreign:$/a\	@true
}
