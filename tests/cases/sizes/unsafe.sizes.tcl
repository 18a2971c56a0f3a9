exec touch unsafe
set sizes {}
