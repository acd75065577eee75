set samples [exec ls]
